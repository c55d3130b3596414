.subckt cml_to_cmos in_p in_n ib en out vddh vdd vss

* every HBT runs with selft=0 because the model's thermal node stalls ngspice transients
* with timestep too small, and self-heating here is under 1 K

* enable, translated to vdd levels
xpen en_lb en vdd vdd sg13_hv_pmos w=0.6u l=0.45u  $ hv gate takes the vddh-level en from a vdd source
xnen en_lb en vss vss sg13_hv_nmos w=0.3u l=0.45u  $ minimum, static control
xnpass ib en bias vss sg13_hv_nmos w=1u l=0.45u  $ carries only base current
xnoff bias en_lb vss vss sg13_hv_nmos w=2u l=0.45u  $ 1.14 V gate at slow still pulls the mirror bases low

* bias diode
xqd ib ib ed vss npn13G2 Nx=1 selft=0  $ unit density, 50 uA
xrd ed vss vss rppd w=1u l=15u  $ 4 kohm, 200 mV degeneration sets the ratio by resistors
xcb bias vss cap_cmim w=10u l=10u  $ 0.15 pF holds the mirror bases quiet

* input followers isolate the ring from the pair
xqfp vddh in_p fp vss npn13G2 Nx=1 selft=0  $ 60 uA, sets the ring's load and so its band table
xqfn vddh in_n fn vss npn13G2 Nx=1 selft=0
xrdp fp sp vss rppd w=1u l=11.3u  $ 3 kohm drop keeps the source below 1.6 V vce at fast
xrdn fn sn vss rppd w=1u l=11.3u
xqsp sp bias esp vss npn13G2 Nx=1 selft=0  $ same device as the diode, 1.2x its current
xqsn sn bias esn vss npn13G2 Nx=1 selft=0
xrsp esp vss vss rppd w=1u l=12.5u  $ diode resistor over 1.2
xrsn esn vss vss rppd w=1u l=12.5u

* degenerated pair
* The tails are plain resistors because the ac coupling below removes their offset. Their
* common-mode current follows vddh, which takes about a quarter of the vddh ripple off lp.
xqp ln fp tp vss npn13G2 Nx=1 selft=0  $ smallest device, 35 uA a side
xqn lp fn tn vss npn13G2 Nx=1 selft=0
xre tp tn vss rppd w=1u l=5.6u  $ 1.5 kohm keeps lp linear through the zero crossing of in_p - in_n
xrtp tp tail vss rhigh w=0.5u l=6.3u  $ 21 kohm from the 0.79 V emitter
xrtn tn tail vss rhigh w=0.5u l=6.3u
xnt tail en vss vss sg13_hv_nmos w=2u l=0.45u  $ opens the tails when disabled, 60 mV when on
xrlp vddh lp vss rppd w=1u l=22.6u  $ 6 kohm, lp swings 0.3 V limited by the tail's slew into its load
xrln vddh ln vss rppd w=1u l=22.6u  $ unused side, loaded alike for equal vce

* ac coupling into a self-biased inverter, so its input settles at its own trip point
xccp lp ap cap_cmim w=10u l=10u  $ 0.15 pF, 30 MHz corner against the 33 kohm miller input
xrfp ap bp vss rhigh w=0.5u l=74u  $ 200 kohm feedback, far above the inverter's output resistance
xn1p bp ap vss vss sg13_lv_nmos w=2u l=0.13u  $ twice the old area, for matching
xp1p bp ap vdd vdd sg13_lv_pmos w=3u l=0.13u  $ 1.5x n, equal rise and fall delay from the slewed lp

* input held low when disabled, so the inverter does not sit at its trip point
xnhp ap en_lb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum, holds out low

* restoring stages
xn2p cp bp vss vss sg13_lv_nmos w=2u l=0.13u  $ fanout near 1.5, the first stage's output is not full swing
xp2p cp bp vdd vdd sg13_lv_pmos w=4u l=0.13u
xn3p dp cp vss vss sg13_lv_nmos w=2u l=0.13u  $ fanout near 3 into the driver
xp3p dp cp vdd vdd sg13_lv_pmos w=4u l=0.13u

* output driver
xn4 out dp vss vss sg13_lv_nmos w=6u l=0.13u ng=4  $ near 70 ps 10-90% edges into 100 fF at typical
xp4 out dp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8  $ 2x n for equal edges
.ends
