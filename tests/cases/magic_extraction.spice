* ring_vco, extracted by Magic
.subckt ring_vco tune_p tune_n band0 en i_p i_n vddh vss
X0 i_p tune_p tail vss sg13_hv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.45u pre_layout=0
X1 tail tune_p i_p vss sg13_hv_nmos ad=76f pd=0.78u as=76f ps=0.78u w=0.4u l=0.45u pre_layout=0
X2 i_p i_n tail vss npn13g2 nx=1
X3 i_p band0 cap_cmim l=2u w=2u
C0 i_p vss 2.5e-15
.ends
