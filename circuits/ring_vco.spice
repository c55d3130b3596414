.subckt ring_vco tune_p tune_n band4 band3 band2 band1 band0 en i_p i_n q_p q_n vddh vss

* every hbt runs with selft=0 because the model's thermal node stalls the loop transient

* enable
xmenp enb en vddh vddh sg13_hv_pmos w=1u l=0.45u  $ inverter for the mirror clamps, speed irrelevant
xmenn enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
xmclp tune_p en vddh vddh sg13_hv_pmos w=1u l=0.45u  $ holds the input mirror off while en is low
xmcln tune_n en vddh vddh sg13_hv_pmos w=1u l=0.45u
xmclgp gate_p enb vss vss sg13_hv_nmos w=1u l=0.45u  $ tails off while en is low
xmclgn gate_n enb vss vss sg13_hv_nmos w=1u l=0.45u

* tuning current inputs
xmdp tune_p tune_p vddh vddh sg13_hv_pmos w=8u l=1u ng=2  $ diode for the vtoi sink, 50 uA, 1 um for matching
xmop gate_p tune_p vddh vddh sg13_hv_pmos w=8u l=1u ng=2  $ 1:1 copy into the tail diode
xmdn tune_n tune_n vddh vddh sg13_hv_pmos w=8u l=1u ng=2
xmon gate_n tune_n vddh vddh sg13_hv_pmos w=8u l=1u ng=2
xmgp gate_p gate_p vss vss sg13_hv_nmos w=4u l=1u  $ tail diode, one unit of the 1:8 mirror
xmgn gate_n gate_n vss vss sg13_hv_nmos w=4u l=1u

* tails
xmti tail_i gate_p vss vss sg13_hv_nmos w=32u l=1u ng=8  $ input pair of I, 0.4 mA at mid control, hv so that no hbt sees over 1.2 V
xmtq tail_q gate_p vss vss sg13_hv_nmos w=32u l=1u ng=8  $ input pair of Q
xmxi latch_i gate_n vss vss sg13_hv_nmos w=32u l=1u ng=8  $ cross pair of I
xmxq latch_q gate_n vss vss sg13_hv_nmos w=32u l=1u ng=8  $ cross pair of Q

* I stage, inverting from Q
xr1 vddh i_p vss rppd w=2u l=4.05u  $ 560 ohm, 0.8 mA tail gives 330 to 400 mV pp over corners
xr2 vddh i_n vss rppd w=2u l=4.05u
xq1 i_p q_p tail_i vss npn13G2 Nx=1 selft=0  $ smallest hbt, 0.4 to 0.8 mA is below its peak ft current
xq2 i_n q_n tail_i vss npn13G2 Nx=1 selft=0
xq3 i_n i_p latch_i vss npn13G2 Nx=1 selft=0
xq4 i_p i_n latch_i vss npn13G2 Nx=1 selft=0

* Q stage, non-inverting from I
xr3 vddh q_p vss rppd w=2u l=4.05u
xr4 vddh q_n vss rppd w=2u l=4.05u
xq5 q_n i_p tail_q vss npn13G2 Nx=1 selft=0
xq6 q_p i_n tail_q vss npn13G2 Nx=1 selft=0
xq7 q_n q_p latch_q vss npn13G2 Nx=1 selft=0
xq8 q_p q_n latch_q vss npn13G2 Nx=1 selft=0

* band select, a cap is in while its bit is low
xmbp4 sel4 band4 vddh vddh sg13_hv_pmos w=1u l=0.45u  $ static inverters, gates only
xmbn4 sel4 band4 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmbp3 sel3 band3 vddh vddh sg13_hv_pmos w=1u l=0.45u
xmbn3 sel3 band3 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmbp2 sel2 band2 vddh vddh sg13_hv_pmos w=1u l=0.45u
xmbn2 sel2 band2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmbp1 sel1 band1 vddh vddh sg13_hv_pmos w=1u l=0.45u
xmbn1 sel1 band1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmbp0 sel0 band0 vddh vddh sg13_hv_pmos w=1u l=0.45u
xmbn0 sel0 band0 vss vss sg13_hv_nmos w=0.5u l=0.45u

* band caps on i_p
xcfip i_p vss cap_cmim w=4.91u l=4.91u  $ 37 fF fixed, the layout's wiring adds the rest
xcip_b4 i_p ip_b4 cap_cmim w=7.81u l=7.81u  $ 16 x 5.0 fF switched with its bottom-plate wiring and switch, extracted
xmsip_b4 ip_b4 sel4 vss vss sg13_hv_nmos w=12.8u l=0.45u ng=32  $ 0.4 um fingers in proportion, so ron*c and the off capacitance scale with the cap
xcip_b3 i_p ip_b3 cap_cmim w=5.55u l=5.55u  $ 8 x 5.0 fF switched with its bottom-plate wiring and switch, extracted
xmsip_b3 ip_b3 sel3 vss vss sg13_hv_nmos w=6.4u l=0.45u ng=16  $ same fingers
xcip_b2 i_p ip_b2 cap_cmim w=3.97u l=3.97u  $ 4 x 5.0 fF switched with its bottom-plate wiring and switch, extracted
xmsip_b2 ip_b2 sel2 vss vss sg13_hv_nmos w=3.2u l=0.45u ng=8  $ same fingers
xcip_b1 i_p ip_b1 cap_cmim w=2.83u l=2.83u  $ 2 x 5.0 fF switched with its bottom-plate wiring and switch, extracted
xmsip_b1 ip_b1 sel1 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=4  $ same fingers
xcip_b0 i_p ip_b0 cap_cmim w=2.10u l=2.10u  $ 1 x 5.0 fF switched with its bottom-plate wiring and switch, extracted
xmsip_b0 ip_b0 sel0 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=2  $ same fingers

* band caps on i_n, as on i_p
xcfin i_n vss cap_cmim w=4.91u l=4.91u
xcin_b4 i_n in_b4 cap_cmim w=7.81u l=7.81u
xmsin_b4 in_b4 sel4 vss vss sg13_hv_nmos w=12.8u l=0.45u ng=32
xcin_b3 i_n in_b3 cap_cmim w=5.55u l=5.55u
xmsin_b3 in_b3 sel3 vss vss sg13_hv_nmos w=6.4u l=0.45u ng=16
xcin_b2 i_n in_b2 cap_cmim w=3.97u l=3.97u
xmsin_b2 in_b2 sel2 vss vss sg13_hv_nmos w=3.2u l=0.45u ng=8
xcin_b1 i_n in_b1 cap_cmim w=2.83u l=2.83u
xmsin_b1 in_b1 sel1 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=4
xcin_b0 i_n in_b0 cap_cmim w=2.10u l=2.10u
xmsin_b0 in_b0 sel0 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=2

* band caps on q_p, as on i_p
xcfqp q_p vss cap_cmim w=4.91u l=4.91u
xcqp_b4 q_p qp_b4 cap_cmim w=7.81u l=7.81u
xmsqp_b4 qp_b4 sel4 vss vss sg13_hv_nmos w=12.8u l=0.45u ng=32
xcqp_b3 q_p qp_b3 cap_cmim w=5.55u l=5.55u
xmsqp_b3 qp_b3 sel3 vss vss sg13_hv_nmos w=6.4u l=0.45u ng=16
xcqp_b2 q_p qp_b2 cap_cmim w=3.97u l=3.97u
xmsqp_b2 qp_b2 sel2 vss vss sg13_hv_nmos w=3.2u l=0.45u ng=8
xcqp_b1 q_p qp_b1 cap_cmim w=2.83u l=2.83u
xmsqp_b1 qp_b1 sel1 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=4
xcqp_b0 q_p qp_b0 cap_cmim w=2.10u l=2.10u
xmsqp_b0 qp_b0 sel0 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=2

* band caps on q_n, as on i_p
xcfqn q_n vss cap_cmim w=4.91u l=4.91u
xcqn_b4 q_n qn_b4 cap_cmim w=7.81u l=7.81u
xmsqn_b4 qn_b4 sel4 vss vss sg13_hv_nmos w=12.8u l=0.45u ng=32
xcqn_b3 q_n qn_b3 cap_cmim w=5.55u l=5.55u
xmsqn_b3 qn_b3 sel3 vss vss sg13_hv_nmos w=6.4u l=0.45u ng=16
xcqn_b2 q_n qn_b2 cap_cmim w=3.97u l=3.97u
xmsqn_b2 qn_b2 sel2 vss vss sg13_hv_nmos w=3.2u l=0.45u ng=8
xcqn_b1 q_n qn_b1 cap_cmim w=2.83u l=2.83u
xmsqn_b1 qn_b1 sel1 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=4
xcqn_b0 q_n qn_b0 cap_cmim w=2.10u l=2.10u
xmsqn_b0 qn_b0 sel0 vss vss sg13_hv_nmos w=0.8u l=0.45u ng=2

.ends ring_vco
