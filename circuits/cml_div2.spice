.subckt cml_div2 in_p in_n ib en out_p out_n vddh vss

* every HBT runs with selft=0 because the model's thermal node stalls ngspice transients
* with timestep too small, and self-heating here is under 4 K

* enable
xpen en_b en vddh vddh sg13_hv_pmos w=0.6u l=0.45u  $ minimum, static control
xnen en_b en vss vss sg13_hv_nmos w=0.3u l=0.45u  $ minimum, static control
xnpass ib en bias vss sg13_hv_nmos w=1u l=0.45u  $ carries only base current, few mV drop
xnoff bias en_b vss vss sg13_hv_nmos w=1u l=0.45u  $ pulls the mirror bases low so every tail is off

* bias diode
xqd ib ib ed vss npn13G2 Nx=1 selft=0  $ unit device at 50 uA, sources and tails are scaled copies at its density
xrd ed vss vss rppd w=1u l=15u  $ 4 kohm, 200 mV degeneration sets the ratio by resistors
xcb bias vss cap_cmim w=20u l=20u  $ 0.6 pF holds the mirror bases against the clock's base current

* input followers
xqfp vddh in_p ck_p vss npn13G2 Nx=1 selft=0  $ 100 uA keeps the falling slew above 6 V/ns into two clock bases
xqfn vddh in_n ck_n vss npn13G2 Nx=1 selft=0
xrdp ck_p sp vss rppd w=1u l=7.5u  $ 2 kohm drop keeps the source below 1.6 V vce at fast
xrdn ck_n sn vss rppd w=1u l=7.5u
xqsp sp bias esp vss npn13G2 Nx=2 selft=0  $ 2x the diode for 100 uA
xqsn sn bias esn vss npn13G2 Nx=2 selft=0
xrsp esp vss vss rppd w=1u l=7.5u  $ half the diode resistor
xrsn esn vss vss rppd w=1u l=7.5u

* master latch, tracks while ck_p is high, data from the slave inverted
xm1 m_n out_n tm vss npn13G2 Nx=1 selft=0  $ unit device, 300 uA is well below peak ft current
xm2 m_p out_p tm vss npn13G2 Nx=1 selft=0
xm3 m_n m_p hm vss npn13G2 Nx=1 selft=0
xm4 m_p m_n hm vss npn13G2 Nx=1 selft=0
xm5 tm ck_p cm vss npn13G2 Nx=1 selft=0
xm6 hm ck_n cm vss npn13G2 Nx=1 selft=0
xmt cm bias em vss npn13G2 Nx=6 selft=0  $ 6x the diode for 300 uA
xrmt em vss vss rppd w=3u l=7.5u  $ one sixth of the diode resistor
xrmp vddh m_p vss rppd w=1u l=4.3u  $ 350 mV at 300 uA
xrmn vddh m_n vss rppd w=1u l=4.3u

* slave latch, tracks while ck_n is high
xs1 out_n m_p ts vss npn13G2 Nx=1 selft=0
xs2 out_p m_n ts vss npn13G2 Nx=1 selft=0
xs3 out_n out_p hs vss npn13G2 Nx=1 selft=0
xs4 out_p out_n hs vss npn13G2 Nx=1 selft=0
xs5 ts ck_n cs vss npn13G2 Nx=1 selft=0
xs6 hs ck_p cs vss npn13G2 Nx=1 selft=0
xst cs bias es vss npn13G2 Nx=6 selft=0
xrst es vss vss rppd w=3u l=7.5u
xrop vddh out_p vss rppd w=1u l=4.3u
xron vddh out_n vss rppd w=1u l=4.3u
.ends
