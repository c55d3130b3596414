.subckt cml_to_cmos in_p in_n ib en out vddh vdd vss

* every HBT runs with selft=0 because the model's thermal node stalls ngspice transients
* with timestep too small, and self-heating here is under 1 K

* The kit draws the area of each npn13G2 instance and the length of each MOS instance on
* its own, whatever its Nx or ng, so the pair and the first inverter are separate instances
* in parallel.

* enable, translated to vdd levels
xpen en_lb en vdd vdd sg13_hv_pmos w=0.6u l=0.45u  $ hv gate takes the vddh-level en from a vdd source
xnen en_lb en vss vss sg13_hv_nmos w=0.3u l=0.45u  $ minimum, static control

* sink mirror, switched at its gate
xnd ib ib vss vss sg13_hv_nmos w=12u l=1u  $ 50 uA from the bias block's constant-gm output
xnpass ib en bias vss sg13_hv_nmos w=2u l=0.45u  $ gate current only
xnoff bias en_lb vss vss sg13_hv_nmos w=2u l=0.45u  $ holds every sink off when disabled
xcb bias vss cap_cmim w=10u l=10u  $ 0.15 pF holds the sink gates quiet

* input followers isolate the ring from the pair
xqfp vddh in_p fp vss npn13G2 Nx=1 selft=0  $ one instance, a second lowered the ring by 1.9%
xqfn vddh in_n fn vss npn13G2 Nx=1 selft=0
xnfp fp bias vss vss sg13_hv_nmos w=6u l=1u  $ 25 uA, half the diode, still above the pair's base charge at 1.6 GHz
xnfn fn bias vss vss sg13_hv_nmos w=6u l=1u  $ as xnfp, the n side's follower sink

* degenerated pair
* The pair stays linear through the zero crossing, so that its offset is only a dc level
* that the ac coupling below removes. Its collector is not slew limited at 90 uA a side.
xqp0 ln fp tp vss npn13G2 Nx=1 selft=0  $ two instances, four put twice the collector capacitance on lp and spread the delay more
xqp1 ln fp tp vss npn13G2 Nx=1 selft=0  $ second instance of the p side, as xqp0
xqn0 lp fn tn vss npn13G2 Nx=1 selft=0  $ n side, as xqp0
xqn1 lp fn tn vss npn13G2 Nx=1 selft=0  $ n side, as xqp0
xre tp tn vss rppd w=1u l=5.8u  $ 1.5 kohm
xntp tp bias vss vss sg13_hv_nmos w=21.6u l=1u ng=4  $ 90 uA a side, wide for a low saturation voltage at slow and -40 C; one instance, as the kit's threshold spread follows its whole area and its 2 nm length spread is 0.2% of 1 um
xntn tn bias vss vss sg13_hv_nmos w=21.6u l=1u ng=4  $ n side, as xntp
xrlp vddh lp vss rppd w=1u l=9.6u  $ 2.5 kohm, 0.4 V at lp
xrln vddh ln vss rppd w=1u l=9.6u  $ unused side, loaded alike

* ac coupling into a self-biased inverter, so its input settles at its own trip point
xccp lp ap cap_cmim w=10u l=10u  $ 0.15 pF, 20 MHz corner with the feedback resistor
xrfp ap bp vss rhigh w=0.5u l=18.5u  $ 50 kohm, short, because the longer resistor's own capacitance slowed the stage
xnhp ap en_lb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum, holds out low when disabled
xn0_0 bp ap vss vss sg13_lv_nmos w=0.75u l=0.2u  $ 0.2 um and four instances a device, for threshold and length matching
xn0_1 bp ap vss vss sg13_lv_nmos w=0.75u l=0.2u  $ instance 2 of 4, as xn0_0
xn0_2 bp ap vss vss sg13_lv_nmos w=0.75u l=0.2u  $ instance 3 of 4, as xn0_0
xn0_3 bp ap vss vss sg13_lv_nmos w=0.75u l=0.2u  $ instance 4 of 4, as xn0_0
xp0_0 bp ap vdd vdd sg13_lv_pmos w=1.125u l=0.2u  $ 1.5x n
xp0_1 bp ap vdd vdd sg13_lv_pmos w=1.125u l=0.2u  $ instance 2 of 4, as xp0_0
xp0_2 bp ap vdd vdd sg13_lv_pmos w=1.125u l=0.2u  $ instance 3 of 4, as xp0_0
xp0_3 bp ap vdd vdd sg13_lv_pmos w=1.125u l=0.2u  $ instance 4 of 4, as xp0_0

* restoring stages and driver, one instance a device: four instances a device here gave each
* buffer's delay a spread of 3.4 to 4.2 ps over 20 mismatch samples of the clocks deck,
* against 3.2 to 4.9 ps with one, within the estimate's own spread, for 30% more CPU
xn1 cp bp vss vss sg13_lv_nmos w=1u l=0.13u  $ small, so the first stage's output moves fast
xp1 cp bp vdd vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5x n, as the first inverter, so its trip point meets that stage's own level: duty 50.2 to 51.5% against 52.7 to 53.7% with 2x
xn2 dp cp vss vss sg13_lv_nmos w=2u l=0.13u ng=2  $ fanout near 3 into the driver
xp2 dp cp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2  $ 2x n for equal edges
xn3 out dp vss vss sg13_lv_nmos w=6u l=0.13u ng=4  $ 6 um, as the previous driver
xp3 out dp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8  $ 2x n for equal edges
.ends
