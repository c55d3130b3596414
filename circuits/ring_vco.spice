.subckt ring_vco tune_p tune_n ib_tail band4 band3 band2 band1 band0 en i_p i_n q_p q_n vddh vss

* every hbt runs with selft=0 because the model's thermal node stalls the loop transient

* fixed bias, running whenever ib_tail runs; 16 units make 0.8 mA from 50 uA
xmr ib_tail ib_tail ref_s vss sg13_hv_nmos w=4u l=1u  $ one unit, twice the hv minimum length, wide enough for 2 V of gate at slow and 125 C
xrr ref_s ref_b vss rppd w=0.5u l=17.2u  $ 16 times a tail's, 0.45 V at 50 uA
xsr ref_b vddh vss vss sg13_hv_nmos w=4u l=0.45u  $ always closed, one unit of the tail switches
xrf ib_tail fixed_gate vss rhigh w=0.5u l=184u  $ 500 kOhm, with the 20 pF below a 16 kHz pole
* the filter capacitor is thick-oxide gate under mim, 20 pF in about 90 um by 45 um, because
* one mim may not exceed 5625 um2 and 20 pF of mim alone would take 13,300 um2
xcfa fixed_gate vss cap_cmim w=29u l=44u  $ 1.9 pF, one of three over the gate capacitors
xcfb fixed_gate vss cap_cmim w=29u l=44u
xcfc fixed_gate vss cap_cmim w=29u l=44u
xcga vss fixed_gate vss vss sg13_hv_nmos w=40u l=14u ng=2  $ 2.4 pF in inversion at 0.8 to 2 V of gate, one of six
xcgb vss fixed_gate vss vss sg13_hv_nmos w=40u l=14u ng=2
xcgc vss fixed_gate vss vss sg13_hv_nmos w=40u l=14u ng=2
xcgd vss fixed_gate vss vss sg13_hv_nmos w=40u l=14u ng=2
xcge vss fixed_gate vss vss sg13_hv_nmos w=40u l=14u ng=2
xcgf vss fixed_gate vss vss sg13_hv_nmos w=40u l=14u ng=2

* tails, degenerated units of the reference opened by en, so that the filter keeps its charge;
* the ring's frequency follows the tail nodes' capacitance, so the drains are kept as narrow
* as a 0.8 mA tail of the first ring
xmti tail_i fixed_gate ti_s vss sg13_hv_nmos w=60u l=1u ng=8  $ input pair of I, 15 units, 0.75 mA at 27 C
xrti ti_s ti_b vss rppd w=7.5u l=17.2u  $ 15 reference resistors in parallel, the same 0.45 V of degeneration
xsti ti_b en vss vss sg13_hv_nmos w=60u l=0.45u ng=6  $ 15 units of the reference's always-closed switch, opened by en below the resistor
xmtq tail_q fixed_gate tq_s vss sg13_hv_nmos w=60u l=1u ng=8  $ input pair of Q
xrtq tq_s tq_b vss rppd w=7.5u l=17.2u
xstq tq_b en vss vss sg13_hv_nmos w=60u l=0.45u ng=6
xmli latch_i fixed_gate li_s vss sg13_hv_nmos w=64u l=1u ng=8  $ cross pair of I, 16 units, 0.8 mA at 27 C
xrli li_s li_b vss rppd w=8u l=17.2u  $ 16 reference resistors in parallel
xsli li_b en vss vss sg13_hv_nmos w=64u l=0.45u ng=8  $ 16 switch units
xmlq latch_q fixed_gate lq_s vss sg13_hv_nmos w=64u l=1u ng=8  $ cross pair of Q
xrlq lq_s lq_b vss rppd w=8u l=17.2u
xslq lq_b en vss vss sg13_hv_nmos w=64u l=0.45u ng=8

* steering current, a unit copy of the fixed part, so that the tuning share follows the tails
xmc copy_d fixed_gate copy_s vss sg13_hv_nmos w=4u l=1u  $ 50 uA
xrc copy_s copy_b vss rppd w=0.5u l=17.2u  $ one reference resistor, so the copy matches a tail unit
xsc copy_b en vss vss sg13_hv_nmos w=4u l=0.45u  $ one switch unit
xmcd copy_d copy_d copy_p vddh sg13_hv_pmos w=24u l=1u ng=4  $ wide, so xmc keeps 0.5 V of drain at slow and 125 C
xrcd vddh copy_p vss rppd w=0.5u l=3.9u  $ 2 kOhm, 0.1 V of degeneration
xmco steer_g copy_d copy_o vddh sg13_hv_pmos w=24u l=1u ng=4  $ 1:1 with xmcd
xrco vddh copy_o vss rppd w=0.5u l=3.9u  $ as xrcd
xmsd steer_g steer_g vss vss sg13_hv_nmos w=16u l=1u ng=2  $ undegenerated, the steering pairs' emitters leave about 0.45 V
xmsi steer_i steer_g vss vss sg13_hv_nmos w=32u l=1u ng=4  $ twice the copy, the I stage's steering tail, 100 uA at 27 C
xmsq steer_q steer_g vss vss sg13_hv_nmos w=32u l=1u ng=4

* tuning input, a current gain cell: each stage's steering tail divides as vtoi's two
* currents do, because the input pair and the steering pairs share their vbe differences.
* The input pair's bases sit at the outputs' common level, which puts the steering pairs'
* bases within about 50 mV of their collectors, the tail nodes, at every corner; from vddh
* they were 0.3 V above them at 125 C and lost gain
xrla i_p level vss rhigh w=0.5u l=18.4u  $ 50 kOhm from each output, under 1% of the load
xrlb i_n level vss rhigh w=0.5u l=18.4u
xrlc q_p level vss rhigh w=0.5u l=18.4u
xrld q_n level vss rhigh w=0.5u l=18.4u
xcl level vss cap_cmim w=18.3u l=18.3u  $ 0.5 pF, takes the second harmonic off the level
xqdpa vddh level tune_p vss npn13G2 Nx=1 selft=0  $ four Nx=1 instances, so that base and emitter resistance and their noise fall fourfold at the same current
xqdpb vddh level tune_p vss npn13G2 Nx=1 selft=0
xqdpc vddh level tune_p vss npn13G2 Nx=1 selft=0
xqdpd vddh level tune_p vss npn13G2 Nx=1 selft=0
xqdna vddh level tune_n vss npn13G2 Nx=1 selft=0
xqdnb vddh level tune_n vss npn13G2 Nx=1 selft=0
xqdnc vddh level tune_n vss npn13G2 Nx=1 selft=0
xqdnd vddh level tune_n vss npn13G2 Nx=1 selft=0
xqgtia tail_i tune_n steer_i vss npn13G2 Nx=1 selft=0
xqgtib tail_i tune_n steer_i vss npn13G2 Nx=1 selft=0
xqgtic tail_i tune_n steer_i vss npn13G2 Nx=1 selft=0
xqgtid tail_i tune_n steer_i vss npn13G2 Nx=1 selft=0
xqglia latch_i tune_p steer_i vss npn13G2 Nx=1 selft=0
xqglib latch_i tune_p steer_i vss npn13G2 Nx=1 selft=0
xqglic latch_i tune_p steer_i vss npn13G2 Nx=1 selft=0
xqglid latch_i tune_p steer_i vss npn13G2 Nx=1 selft=0
xqgtqa tail_q tune_n steer_q vss npn13G2 Nx=1 selft=0
xqgtqb tail_q tune_n steer_q vss npn13G2 Nx=1 selft=0
xqgtqc tail_q tune_n steer_q vss npn13G2 Nx=1 selft=0
xqgtqd tail_q tune_n steer_q vss npn13G2 Nx=1 selft=0
xqglqa latch_q tune_p steer_q vss npn13G2 Nx=1 selft=0
xqglqb latch_q tune_p steer_q vss npn13G2 Nx=1 selft=0
xqglqc latch_q tune_p steer_q vss npn13G2 Nx=1 selft=0
xqglqd latch_q tune_p steer_q vss npn13G2 Nx=1 selft=0

* I stage, inverting from Q
xr1 vddh i_p vss rppd w=8u l=10.08u  $ 336 ohm for 0.37 to 0.48 V pp at 1.6 mA a stage, and this large because load mismatch set most of the passive part of the i-to-q lag
xr2 vddh i_n vss rppd w=8u l=10.08u
xq1a i_p q_p tail_i vss npn13G2 Nx=1 selft=0  $ four separate Nx=1 instances, because the kit spreads every instance's area by 10% whatever its Nx
xq1b i_p q_p tail_i vss npn13G2 Nx=1 selft=0
xq1c i_p q_p tail_i vss npn13G2 Nx=1 selft=0
xq1d i_p q_p tail_i vss npn13G2 Nx=1 selft=0
xq2a i_n q_n tail_i vss npn13G2 Nx=1 selft=0
xq2b i_n q_n tail_i vss npn13G2 Nx=1 selft=0
xq2c i_n q_n tail_i vss npn13G2 Nx=1 selft=0
xq2d i_n q_n tail_i vss npn13G2 Nx=1 selft=0
xre3 emitter_q3 latch_i vss rppd w=4u l=0.73u  $ 65 ohm, near 1/gm of the latch at its crossing, cuts the latch's offset current into the outputs
xre4 emitter_q4 latch_i vss rppd w=4u l=0.73u
xq3a i_n i_p emitter_q3 vss npn13G2 Nx=1 selft=0
xq3b i_n i_p emitter_q3 vss npn13G2 Nx=1 selft=0
xq3c i_n i_p emitter_q3 vss npn13G2 Nx=1 selft=0
xq3d i_n i_p emitter_q3 vss npn13G2 Nx=1 selft=0
xq4a i_p i_n emitter_q4 vss npn13G2 Nx=1 selft=0
xq4b i_p i_n emitter_q4 vss npn13G2 Nx=1 selft=0
xq4c i_p i_n emitter_q4 vss npn13G2 Nx=1 selft=0
xq4d i_p i_n emitter_q4 vss npn13G2 Nx=1 selft=0

* Q stage, non-inverting from I
xr3 vddh q_p vss rppd w=8u l=10.08u
xr4 vddh q_n vss rppd w=8u l=10.08u
xq5a q_n i_p tail_q vss npn13G2 Nx=1 selft=0
xq5b q_n i_p tail_q vss npn13G2 Nx=1 selft=0
xq5c q_n i_p tail_q vss npn13G2 Nx=1 selft=0
xq5d q_n i_p tail_q vss npn13G2 Nx=1 selft=0
xq6a q_p i_n tail_q vss npn13G2 Nx=1 selft=0
xq6b q_p i_n tail_q vss npn13G2 Nx=1 selft=0
xq6c q_p i_n tail_q vss npn13G2 Nx=1 selft=0
xq6d q_p i_n tail_q vss npn13G2 Nx=1 selft=0
xre7 emitter_q7 latch_q vss rppd w=4u l=0.73u
xre8 emitter_q8 latch_q vss rppd w=4u l=0.73u
xq7a q_n q_p emitter_q7 vss npn13G2 Nx=1 selft=0
xq7b q_n q_p emitter_q7 vss npn13G2 Nx=1 selft=0
xq7c q_n q_p emitter_q7 vss npn13G2 Nx=1 selft=0
xq7d q_n q_p emitter_q7 vss npn13G2 Nx=1 selft=0
xq8a q_p q_n emitter_q8 vss npn13G2 Nx=1 selft=0
xq8b q_p q_n emitter_q8 vss npn13G2 Nx=1 selft=0
xq8c q_p q_n emitter_q8 vss npn13G2 Nx=1 selft=0
xq8d q_p q_n emitter_q8 vss npn13G2 Nx=1 selft=0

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
xcfip i_p vss cap_cmim w=7u l=7u  $ 75 fF, set on the extraction at typical so that band 24 runs at 1.6 GHz at 0.6 V
xcip_b4 i_p ip_b4 cap_cmim w=10.89u l=10.89u  $ 16 x 11.22 fF
xmsip_b4 ip_b4 sel4 vss vss sg13_hv_nmos w=25.6u l=0.45u ng=64  $ 0.4 um fingers in proportion, so ron*c and the off capacitance scale with the cap
xcip_b3 i_p ip_b3 cap_cmim w=7.68u l=7.68u  $ 8 x 11.22 fF
xmsip_b3 ip_b3 sel3 vss vss sg13_hv_nmos w=12.8u l=0.45u ng=32  $ same fingers
xcip_b2 i_p ip_b2 cap_cmim w=5.42u l=5.42u  $ 4 x 11.22 fF
xmsip_b2 ip_b2 sel2 vss vss sg13_hv_nmos w=6.4u l=0.45u ng=16  $ same fingers
xcip_b1 i_p ip_b1 cap_cmim w=3.82u l=3.82u  $ 2 x 11.22 fF
xmsip_b1 ip_b1 sel1 vss vss sg13_hv_nmos w=3.2u l=0.45u ng=8  $ same fingers
xcip_b0 i_p ip_b0 cap_cmim w=2.68u l=2.68u  $ 1 x 11.22 fF
xmsip_b0 ip_b0 sel0 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=4  $ same fingers

* band caps on i_n, as on i_p
xcfin i_n vss cap_cmim w=7u l=7u
xcin_b4 i_n in_b4 cap_cmim w=10.89u l=10.89u
xmsin_b4 in_b4 sel4 vss vss sg13_hv_nmos w=25.6u l=0.45u ng=64
xcin_b3 i_n in_b3 cap_cmim w=7.68u l=7.68u
xmsin_b3 in_b3 sel3 vss vss sg13_hv_nmos w=12.8u l=0.45u ng=32
xcin_b2 i_n in_b2 cap_cmim w=5.42u l=5.42u
xmsin_b2 in_b2 sel2 vss vss sg13_hv_nmos w=6.4u l=0.45u ng=16
xcin_b1 i_n in_b1 cap_cmim w=3.82u l=3.82u
xmsin_b1 in_b1 sel1 vss vss sg13_hv_nmos w=3.2u l=0.45u ng=8
xcin_b0 i_n in_b0 cap_cmim w=2.68u l=2.68u
xmsin_b0 in_b0 sel0 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=4

* band caps on q_p, as on i_p
xcfqp q_p vss cap_cmim w=7u l=7u
xcqp_b4 q_p qp_b4 cap_cmim w=10.89u l=10.89u
xmsqp_b4 qp_b4 sel4 vss vss sg13_hv_nmos w=25.6u l=0.45u ng=64
xcqp_b3 q_p qp_b3 cap_cmim w=7.68u l=7.68u
xmsqp_b3 qp_b3 sel3 vss vss sg13_hv_nmos w=12.8u l=0.45u ng=32
xcqp_b2 q_p qp_b2 cap_cmim w=5.42u l=5.42u
xmsqp_b2 qp_b2 sel2 vss vss sg13_hv_nmos w=6.4u l=0.45u ng=16
xcqp_b1 q_p qp_b1 cap_cmim w=3.82u l=3.82u
xmsqp_b1 qp_b1 sel1 vss vss sg13_hv_nmos w=3.2u l=0.45u ng=8
xcqp_b0 q_p qp_b0 cap_cmim w=2.68u l=2.68u
xmsqp_b0 qp_b0 sel0 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=4

* band caps on q_n, as on i_p
xcfqn q_n vss cap_cmim w=7u l=7u
xcqn_b4 q_n qn_b4 cap_cmim w=10.89u l=10.89u
xmsqn_b4 qn_b4 sel4 vss vss sg13_hv_nmos w=25.6u l=0.45u ng=64
xcqn_b3 q_n qn_b3 cap_cmim w=7.68u l=7.68u
xmsqn_b3 qn_b3 sel3 vss vss sg13_hv_nmos w=12.8u l=0.45u ng=32
xcqn_b2 q_n qn_b2 cap_cmim w=5.42u l=5.42u
xmsqn_b2 qn_b2 sel2 vss vss sg13_hv_nmos w=6.4u l=0.45u ng=16
xcqn_b1 q_n qn_b1 cap_cmim w=3.82u l=3.82u
xmsqn_b1 qn_b1 sel1 vss vss sg13_hv_nmos w=3.2u l=0.45u ng=8
xcqn_b0 q_n qn_b0 cap_cmim w=2.68u l=2.68u
xmsqn_b0 qn_b0 sel0 vss vss sg13_hv_nmos w=1.6u l=0.45u ng=4

.ends ring_vco
