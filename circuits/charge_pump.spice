* charge_pump

.subckt charge_pump up upb dn dnb trim2 trim1 trim0 ib vctrl vdd vss

* ib termination and feeders
* the stack on ib is repeated in each feeder, so the copies see the same drain voltage
xm0a ib ib s0 vss sg13_lv_nmos w=4u l=0.5u  $ diode-connected top of the ib termination
xm0b s0 ib vss vss sg13_lv_nmos w=2u l=2u  $ keeps ib above 0.4 v at every corner
xf1a vbp ib s1 vss sg13_lv_nmos w=4u l=0.5u
xf1b s1 ib vss vss sg13_lv_nmos w=2u l=2u  $ copies ib into the pmos reference
xf2a vcp ib s2 vss sg13_lv_nmos w=4u l=0.5u
xf2b s2 ib vss vss sg13_lv_nmos w=2u l=2u  $ copies ib into the pmos cascode bias

* pmos reference and cascode bias
xpref vbp vbp vcp vdd charge_pump_pcell
xmcp vcp vcp vdd vdd sg13_lv_pmos w=4u l=1u  $ sets source drop of the pmos sources near 0.11 v

* nmos reference and cascode bias, fed from pmos cells so up and dn share one copy
xpfn vbn vbp vcp vdd charge_pump_pcell
xpfc vcn vbp vcp vdd charge_pump_pcell
xnref vbn vbn vcn vss charge_pump_ncell
xmcn vcn vcn vss vss sg13_lv_nmos w=1.5u l=1u  $ sets drain of the nmos sources near 0.13 v

* trim gate switching
xinv0 trim0 trim0b vdd vss charge_pump_inv
xinv1 trim1 trim1b vdd vss charge_pump_inv
xinv2 trim2 trim2b vdd vss charge_pump_inv
xsn0 gn0 trim0 vbn vss sg13_lv_nmos w=0.5u l=0.13u
xsn1 gn1 trim1 vbn vss sg13_lv_nmos w=0.5u l=0.13u
xsn2 gn2 trim2 vbn vss sg13_lv_nmos w=0.5u l=0.13u
xcn0 gn0 trim0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xcn1 gn1 trim1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xcn2 gn2 trim2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xsp0 gp0 trim0b vbp vdd sg13_lv_pmos w=0.5u l=0.13u
xsp1 gp1 trim1b vbp vdd sg13_lv_pmos w=0.5u l=0.13u
xsp2 gp2 trim2b vbp vdd sg13_lv_pmos w=0.5u l=0.13u
xcp0 gp0 trim0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcp1 gp1 trim1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcp2 gp2 trim2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* up sources, 4 fixed and 7 trimmed cells
xpu1 yup vbp vcp vdd charge_pump_pcell
xpu2 yup vbp vcp vdd charge_pump_pcell
xpu3 yup vbp vcp vdd charge_pump_pcell
xpu4 yup vbp vcp vdd charge_pump_pcell
xpu5 yup gp0 vcp vdd charge_pump_pcell
xpu6 yup gp1 vcp vdd charge_pump_pcell
xpu7 yup gp1 vcp vdd charge_pump_pcell
xpu8 yup gp2 vcp vdd charge_pump_pcell
xpu9 yup gp2 vcp vdd charge_pump_pcell
xpu10 yup gp2 vcp vdd charge_pump_pcell
xpu11 yup gp2 vcp vdd charge_pump_pcell

* dn sinks, 4 fixed and 7 trimmed cells
xnd1 ydn vbn vcn vss charge_pump_ncell
xnd2 ydn vbn vcn vss charge_pump_ncell
xnd3 ydn vbn vcn vss charge_pump_ncell
xnd4 ydn vbn vcn vss charge_pump_ncell
xnd5 ydn gn0 vcn vss charge_pump_ncell
xnd6 ydn gn1 vcn vss charge_pump_ncell
xnd7 ydn gn1 vcn vss charge_pump_ncell
xnd8 ydn gn2 vcn vss charge_pump_ncell
xnd9 ydn gn2 vcn vss charge_pump_ncell
xnd10 ydn gn2 vcn vss charge_pump_ncell
xnd11 ydn gn2 vcn vss charge_pump_ncell

* steering switches
xswu vctrl upb yup vdd sg13_lv_pmos w=8u l=0.13u  $ 15 mv drop at 88 ua, slow
xswub dummy up yup vdd sg13_lv_pmos w=8u l=0.13u
xswd vctrl dn ydn vss sg13_lv_nmos w=2u l=0.13u  $ 20 mv drop at 88 ua
xswdb dummy dnb ydn vss sg13_lv_nmos w=2u l=0.13u
xcyup yup vss cparasitic c=10f
xcydn ydn vss cparasitic c=10f

* dummy follower
* two 5-transistor amplifiers of opposite input type share the output, so the
* pair follows vctrl from 0.35 v to 0.85 v at 1.14 v supply
xtn tn vbn vss vss sg13_lv_nmos w=8u l=1u  $ one nmos cell, 8 ua tail
xina an vctrl tn vss sg13_lv_nmos w=8u l=1u  $ weak inversion for gm, the follower error moves charge
xinb dummy dummy tn vss sg13_lv_nmos w=8u l=1u
xlna an an vdd vdd sg13_lv_pmos w=16u l=1u
xlnb dummy an vdd vdd sg13_lv_pmos w=16u l=1u
xtp tp vbp vdd vdd sg13_lv_pmos w=16u l=1u  $ one pmos cell, 8 ua tail
xipa ap vctrl tp vdd sg13_lv_pmos w=16u l=1u
xipb dummy dummy tp vdd sg13_lv_pmos w=16u l=1u
xlpa ap ap vss vss sg13_lv_nmos w=4u l=1u
xlpb dummy ap vss vss sg13_lv_nmos w=4u l=1u
xcdummy dummy vss cap_cmim w=18u l=18u  $ 0.5 pf holds the dummy through a pulse
.ends charge_pump

.subckt charge_pump_pcell y g vcp vdd
xm1 x g vdd vdd sg13_lv_pmos w=16u l=1u  $ 8 ua near weak inversion for a low saturation voltage
xm2 y vcp x vdd sg13_lv_pmos w=16u l=1u  $ cascode, long for low dibl
.ends charge_pump_pcell

.subckt charge_pump_ncell y g vcn vss
xm1 x g vss vss sg13_lv_nmos w=8u l=1u  $ 8 ua near weak inversion for a low saturation voltage
xm2 y vcn x vss sg13_lv_nmos w=8u l=1u  $ cascode, long for low dibl
.ends charge_pump_ncell

.subckt charge_pump_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends charge_pump_inv
