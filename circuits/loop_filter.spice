* loop_filter

.subckt loop_filter vctrl preset vref vdd vss

* zero resistor and capacitors
xr vctrl vcap vss rppd w=2u l=69.4u  $ 9.0 kohm at 260 ohm/sq with both heads
xc1 vcap vss cap_cmim w=85.6u l=85.6u  $ four of 11 pf make c = 44 pf
xc2 vcap vss cap_cmim w=85.6u l=85.6u
xc3 vcap vss cap_cmim w=85.6u l=85.6u
xc4 vcap vss cap_cmim w=85.6u l=85.6u
xcripple vctrl vss cap_cmim w=31.5u l=31.5u  $ c2 = 1.5 pf

* preset switches
* c is charged directly, not through r, so it settles in 8 reference cycles
xpresetb preset presetb vdd vss loop_filter_inv
xncap vcap preset vref vss sg13_lv_nmos w=20u l=0.13u ng=4  $ under 150 ohm at 0.6 v, slow
xpcap vcap presetb vref vdd sg13_lv_pmos w=40u l=0.13u ng=8
xnctrl vctrl preset vref vss sg13_lv_nmos w=4u l=0.13u  $ c2 only, 1.5 pf
xpctrl vctrl presetb vref vdd sg13_lv_pmos w=8u l=0.13u
.ends loop_filter

.subckt loop_filter_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u  $ drives 50 um of pmos gate
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends loop_filter_inv
