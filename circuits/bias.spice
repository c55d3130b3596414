.subckt bias en vref ib_cp ib_vco ib_tail ib_div1 ib_div2 ib_div3 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 vddh vdd vss

* every hbt runs with selft=0, without which the operating point does not converge

* enable
xmeip enb en vddh vddh sg13_hv_pmos w=1u l=0.5u
xmein enb en vss vss sg13_hv_nmos w=0.5u l=0.5u

* bandgap core, 5 uA a branch
xm1 na pg vddh vddh sg13_hv_pmos w=4u l=2u  $ unit source, 5 uA
xm2 nb pg vddh vddh sg13_hv_pmos w=4u l=2u  $ unit source, 5 uA
xm3 nbg pg vddh vddh sg13_hv_pmos w=8u l=2u ng=2  $ 2 units, 10 uA into the output leg and divider
xq1 na na vss vss npn13G2 Nx=1 selft=0
xq2a ne ne vss vss npn13G2 Nx=1 selft=0  $ q2a..h: 8x area for dvbe = vt ln 8
xq2b ne ne vss vss npn13G2 Nx=1 selft=0
xq2c ne ne vss vss npn13G2 Nx=1 selft=0
xq2d ne ne vss vss npn13G2 Nx=1 selft=0
xq2e ne ne vss vss npn13G2 Nx=1 selft=0
xq2f ne ne vss vss npn13G2 Nx=1 selft=0
xq2g ne ne vss vss npn13G2 Nx=1 selft=0
xq2h ne ne vss vss npn13G2 Nx=1 selft=0
xr1 nb ne vss rppd w=1u l=41.5u  $ 54 mV / 5 uA
xr2 nbg nq3 vss rppd w=1u l=137u  $ sets the ptat share, trimmed for flat icp*r
xq3 nq3 nq3 vss vss npn13G2 Nx=1 selft=0

* bandgap amplifier, pmos input so it runs at vbe
xmtb sbg pg vddh vddh sg13_hv_pmos w=4u l=2u  $ unit tail, 5 uA
xmib1 dbg na sbg sbg sg13_hv_pmos w=20u l=1u  $ wide for weak inversion, low vsg
xmib2 ctl nb sbg sbg sg13_hv_pmos w=20u l=1u
xmlb1 dbg dbg vss vss sg13_hv_nmos w=2u l=4u  $ long for gain
xmlb2 ctl dbg vss vss sg13_hv_nmos w=2u l=4u
xmctl pg ctl vss vss sg13_hv_nmos w=4u l=4u  $ load current density at 5 uA, so ctl sits at dbg
xmpd pg pg vddh vddh sg13_hv_pmos w=4u l=2u  $ unit diode
xccb ctl vss cap_cmim w=36.5u l=36.5u  $ 2 pF dominant pole

* bandgap start-up
xsbp sbg_up enb vddh vddh sg13_hv_pmos w=0.5u l=20u  $ weak pull-up, under 1 uA
xsbn sbg_up nbg vss vss sg13_hv_nmos w=4u l=1u  $ releases once vbg passes about 0.8 V
xsbu pg sbg_up vss vss sg13_hv_nmos w=1u l=2u  $ pulls the mirror on from the zero state
xsbd sbg_up enb vss vss sg13_hv_nmos w=1u l=0.5u

* divider for the 0.6 V target
xrd1 nbg nt2 vss rhigh w=0.5u l=81.75u  $ rhigh keeps the divider near 1.7 uA, a small part of the output leg
xrd2 nt2 nt1 vss rhigh w=0.5u l=1.55u  $ with xrd1, sets nt1 at 0.6 V
xrd3 nt1 vss vss rhigh w=0.5u l=116.5u

* vbg/r, 25 uA through the replica of the filter resistor
xmtv svi pg vddh vddh sg13_hv_pmos w=4u l=2u  $ unit tail, 5 uA
xmiv1 dvi nt1 svi svi sg13_hv_pmos w=20u l=1u
xmiv2 ctlv nx svi svi sg13_hv_pmos w=20u l=1u
xmlv1 dvi dvi vss vss sg13_hv_nmos w=2u l=4u
xmlv2 ctlv dvi vss vss sg13_hv_nmos w=2u l=4u
xmctlv pgv ctlv nsv vss sg13_hv_nmos w=40u l=2u  $ wide so ctlv stays inside the amplifier swing
xrdegv nsv vss vss rppd w=1u l=15.5u  $ 4 k degeneration lowers the loop gain
xmpdv pgv pgv vddh vddh sg13_hv_pmos w=20u l=2u ng=5  $ 5 units, 25 uA
xmv nx pgv vddh vddh sg13_hv_pmos w=20u l=2u ng=5  $ 5 units into the replica
xccv ctlv vss cap_cmim w=44.7u l=44.7u  $ 3 pF dominant pole
xrr1 nx nr1 vss rppd w=2u l=22.6u  $ rr1..8: filter width, 2.9 k segments, 23.5 k sets 25 uA from nt1
xrr2 nr1 nr2 vss rppd w=2u l=22.6u
xrr3 nr2 nr3 vss rppd w=2u l=22.6u
xrr4 nr3 nr4 vss rppd w=2u l=22.6u
xrr5 nr4 nr5 vss rppd w=2u l=22.6u
xrr6 nr5 nr6 vss rppd w=2u l=22.6u
xrr7 nr6 nr7 vss rppd w=2u l=22.6u
xrr8 nr7 vss vss rppd w=2u l=22.6u
xmovco ib_vco pgv vddh vddh sg13_hv_pmos w=40u l=2u ng=10  $ 10 units, 50 uA

* ring tail reference, ptat from the core, because tails in proportion to vt/r hold the ring's
* latch gain and so its frequency over temperature
xmotail ib_tail pg vddh vddh sg13_hv_pmos w=40u l=2u ng=10  $ 10 units, 50 uA at 27 C

* pump current, moved to vdd
xmcp ncp pgv vddh vddh sg13_hv_pmos w=8u l=2u ng=2  $ 2 units, 10 uA
xmncp1 ncp ncp vss vss sg13_hv_nmos w=8u l=4u  $ long for drain matching
xmncp2 pcp ncp vss vss sg13_hv_nmos w=8u l=4u
xmpcp1 pcp pcp vdd vdd sg13_lv_pmos w=20u l=2u ng=5  $ 5 units of 2 uA, wide for 0.15 V drain headroom
xmpcp2 ib_cp pcp vdd vdd sg13_lv_pmos w=16u l=2u ng=4  $ 4 units, 8 uA

* constant gm core, 25 uA a branch
xmg1 ng ng vss vss sg13_hv_nmos w=10u l=2u
xmg2 pgm ng ngs vss sg13_hv_nmos w=40u l=2u ng=4  $ 4x, gm = 1/rs
xrgs ngs vss vss rppd w=2u l=42u  $ sets 25 uA
xmgp1 ng pgm vddh vddh sg13_hv_pmos w=20u l=2u ng=5  $ 5 units
xmgp2 pgm pgm vddh vddh sg13_hv_pmos w=20u l=2u ng=5
xcgm pgm vddh cap_cmim w=18u l=18u  $ 0.5 pF, steadies the mirror gate against vddh

* constant gm start-up
xsgp sgm_up enb vddh vddh sg13_hv_pmos w=0.5u l=20u  $ weak pull-up, under 1 uA
xsgn sgm_up ng vss vss sg13_hv_nmos w=4u l=1u
xsgu pgm sgm_up ng vss sg13_hv_nmos w=1u l=2u  $ injects from pgm into ng until the core runs
xsgd sgm_up enb vss vss sg13_hv_nmos w=1u l=0.5u

* constant gm outputs, 50 uA each
xmodiv1 ib_div1 pgm vddh vddh sg13_hv_pmos w=40u l=2u ng=10
xmodiv2 ib_div2 pgm vddh vddh sg13_hv_pmos w=40u l=2u ng=10
xmodiv3 ib_div3 pgm vddh vddh sg13_hv_pmos w=40u l=2u ng=10  $ q-side dummy divider
xmobuf0 ib_buf0 pgm vddh vddh sg13_hv_pmos w=40u l=2u ng=10
xmobuf1 ib_buf1 pgm vddh vddh sg13_hv_pmos w=40u l=2u ng=10
xmobuf2 ib_buf2 pgm vddh vddh sg13_hv_pmos w=40u l=2u ng=10
xmobuf3 ib_buf3 pgm vddh vddh sg13_hv_pmos w=40u l=2u ng=10
xmobuf4 ib_buf4 pgm vddh vddh sg13_hv_pmos w=40u l=2u ng=10

* vref replica loop, holds vrep at nt1
xmrt srp pgm vddh vddh sg13_hv_pmos w=8u l=2u ng=2  $ 2 units, 10 uA tail
xmri1 dra vrep srp srp sg13_hv_pmos w=20u l=1u  $ wide for weak inversion
xmri2 drb nt1 srp srp sg13_hv_pmos w=20u l=1u
xmrl1 dra dra vss vss sg13_hv_nmos w=8u l=2u  $ w/l 4 keeps dra well under srp at fast and 125 C
xmrs1 prd dra vss vss sg13_hv_nmos w=8u l=2u
xmrd prd prd vddh vddh sg13_hv_pmos w=4u l=8u  $ long, so the 0.3 V between prd and gfn moves the current under 1 %
xmrs2 gfn prd vddh vddh sg13_hv_pmos w=4u l=8u  $ branch a into the stack top
xmrl2 drb drb xrl vss sg13_hv_nmos w=80u l=1u ng=8  $ self-cascode, see xmrk
xmrl3 xrl drb vss vss sg13_hv_nmos w=20u l=2u ng=2
xmrk gfp drb xrk vss sg13_hv_nmos w=80u l=1u ng=8  $ branch b out of the stack bottom
xmrk2 xrk drb vss vss sg13_hv_nmos w=20u l=2u ng=2

* the sink is a self-cascode because gfp sits 0.1 to 0.3 V above vss, well below drb.
* a plain mirror lost up to 8 % there and put vrep up to 19 mV off nt1.

* replica stack, 5 uA
xmrn gfn gfn vmid vss sg13_lv_nmos w=5u l=0.25u  $ one finger of xmon
xmrp gfp gfp vmid vmid sg13_lv_pmos w=20u l=0.25u  $ one finger of xmop
xcfn gfn vss cap_cmim w=36.5u l=36.5u  $ 2 pF, holds the gate against the output's kick and sets the loop pole
xcfp gfp vss cap_cmim w=36.5u l=36.5u

* replica follower pair
* the loop reads this pair, not vmid, because the diodes' drains sit lower than the output's
* and would put vref 6 mV above nt1
xmqn vdd gfn vrep vss sg13_lv_nmos w=5u l=0.25u
xmqp vss gfp vrep vrep sg13_lv_pmos w=20u l=0.25u

* vref follower pair, both halves at 8 times the replica current
* short channels keep the gate charge small, which limits the preset's kick on gfn and gfp
xmon vdd gfn vref vss sg13_lv_nmos w=40u l=0.25u ng=8  $ wide, so rout stays under 500 ohm
xmop vss gfp vref vref sg13_lv_pmos w=160u l=0.25u ng=8  $ wide for low vsg, so gfp stays above 0.1 V
xcref vref vss cap_cmim w=25.8u l=25.8u  $ 1 pF

* disable
xdpg pg en vddh vddh sg13_hv_pmos w=1u l=0.5u
xdctl ctl enb vss vss sg13_hv_nmos w=1u l=0.5u
xdpgv pgv en vddh vddh sg13_hv_pmos w=1u l=0.5u
xdctlv ctlv enb vss vss sg13_hv_nmos w=1u l=0.5u
xdncp ncp enb vss vss sg13_hv_nmos w=1u l=0.5u
xdpcp pcp en vdd vdd sg13_hv_pmos w=1u l=0.5u
xdpgm pgm en vddh vddh sg13_hv_pmos w=1u l=0.5u
xdng ng enb vss vss sg13_hv_nmos w=1u l=0.5u
xdgfn gfn enb vss vss sg13_hv_nmos w=1u l=0.5u
xdgfp gfp enb vref vss sg13_hv_nmos w=1u l=0.5u  $ to vref, not vdd, so a jump on gfp can't lift vmid above vdd

.ends bias
