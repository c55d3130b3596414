.subckt bias en vref ib_cp ib_vco ib_div1 ib_div2 ib_div3 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 vddh vdd vss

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

* divider for the 0.6 V targets
xrd1 nbg nt2 vss rhigh w=0.5u l=81.75u  $ rhigh keeps the divider near 1.7 uA, a small part of the output leg
xrd2 nt2 nt1 vss rhigh w=0.5u l=1.55u  $ 8 mV dead band of the sink amplifier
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

* vref source side, holds nt1
xmta1 sa1 pgm vddh vddh sg13_hv_pmos w=16u l=2u ng=4  $ 20 uA tail, slews the output gate in tens of ns
xma1p da1 vref sa1 sa1 sg13_hv_pmos w=20u l=1u
xma1m gpo nt1 sa1 sa1 sg13_hv_pmos w=20u l=1u
xma1l da1 da1 vss vss sg13_hv_nmos w=4u l=2u
xma1r gpo da1 vss vss sg13_hv_nmos w=4u l=2u
xmpo vref gpo vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4  $ sources over 1 mA at vsg 1 V
xcc1 gpo vref cap_cmim w=14.1u l=14.1u  $ 0.3 pF miller

* vref sink side, holds nt2 (8 mV above) so it idles off
xmta2 sa2 pgm vddh vddh sg13_hv_pmos w=16u l=2u ng=4  $ 20 uA tail
xma2p da2 vref sa2 sa2 sg13_hv_pmos w=20u l=1u
xma2m gns nt2 sa2 sa2 sg13_hv_pmos w=20u l=1u
xma2l da2 da2 vss vss sg13_hv_nmos w=4u l=2u
xma2r gns da2 vss vss sg13_hv_nmos w=4u l=2u
xmso vref gns vss vss sg13_hv_nmos w=20u l=0.5u ng=2  $ sinks over 1 mA
xcc2 gns vref cap_cmim w=14.1u l=14.1u  $ 0.3 pF miller
xmbl vref ng vss vss sg13_hv_nmos w=16u l=2u  $ 40 uA idle load for the source side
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
xdgpo gpo en vdd vdd sg13_hv_pmos w=1u l=0.5u
xdgns gns enb vss vss sg13_hv_nmos w=1u l=0.5u

.ends bias
