.subckt level_up in out out_b vdd vddh vss

* input phases
xmi1 in_b in vss vss sg13_lv_nmos w=1u l=0.13u
xmi2 in_b in vdd vdd sg13_lv_pmos w=2u l=0.13u

* latch
xmn1 q_b in vss vss sg13_hv_nmos w=4u l=0.45u  $ overpowers xmp1 with 1.14 V of gate drive at ss and -40 C
xmn2 q in_b vss vss sg13_hv_nmos w=4u l=0.45u
xmp1 q_b q vddh vddh sg13_hv_pmos w=0.5u l=0.5u  $ weak, so xmn1 wins
xmp2 q q_b vddh vddh sg13_hv_pmos w=0.5u l=0.5u

* outputs
xmo1 out q_b vss vss sg13_hv_nmos w=1u l=0.45u  $ drives a few band switch gates
xmo2 out q_b vddh vddh sg13_hv_pmos w=2u l=0.4u
xmo3 out_b q vss vss sg13_hv_nmos w=1u l=0.45u
xmo4 out_b q vddh vddh sg13_hv_pmos w=2u l=0.4u
.ends level_up
