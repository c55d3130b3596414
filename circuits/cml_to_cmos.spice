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

* input followers isolate the ring from the inverters' kickback
xqfp vddh in_p fp vss npn13G2 Nx=1 selft=0  $ 60 uA, falling slew 3 V/ns against 2.4 V/ns of the input at 2.2 GHz
xqfn vddh in_n fn vss npn13G2 Nx=1 selft=0
xrdp fp sp vss rppd w=1u l=11.3u  $ 3 kohm drop keeps the source below 1.6 V vce at fast
xrdn fn sn vss rppd w=1u l=11.3u
xqsp sp bias esp vss npn13G2 Nx=1 selft=0  $ same device as the diode, 1.2x its current
xqsn sn bias esn vss npn13G2 Nx=1 selft=0
xrsp esp vss vss rppd w=1u l=12.5u  $ diode resistor over 1.2
xrsn esn vss vss rppd w=1u l=12.5u

* ac coupling into self-biased inverters, so each input settles at its own trip point
xccp fp ap cap_cmim w=10u l=10u  $ 0.15 pF, 30 MHz corner against the 33 kohm miller input
xccn fn an cap_cmim w=10u l=10u
xrfp ap bp vss rhigh w=0.5u l=74u  $ 200 kohm feedback, far above the inverter's output resistance
xrfn an bn vss rhigh w=0.5u l=74u
xn1p bp ap vss vss sg13_lv_nmos w=1u l=0.13u  $ small input capacitance, gain near 6 at the trip point
xp1p bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 2x n for a mid-supply trip point
xn1n bn an vss vss sg13_lv_nmos w=1u l=0.13u
xp1n bn an vdd vdd sg13_lv_pmos w=2u l=0.13u

* inputs held low when disabled, so no inverter sits at its trip point
xnhp ap en_lb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum, holds out low
xnhn an en_lb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ minimum

* restoring stages, the n side being a dummy that gives the ring equal loads
xn2p cp bp vss vss sg13_lv_nmos w=1u l=0.13u  $ fanout near 3
xp2p cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2n cn bn vss vss sg13_lv_nmos w=1u l=0.13u  $ dummy load of the n-side first stage
xp2n cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u
xn3p dp cp vss vss sg13_lv_nmos w=2u l=0.13u  $ fanout near 4 into the driver
xp3p dp cp vdd vdd sg13_lv_pmos w=4u l=0.13u

* output driver
xn4 out dp vss vss sg13_lv_nmos w=6u l=0.13u ng=4  $ near 70 ps 10-90% edges into 100 fF at typical
xp4 out dp vdd vdd sg13_lv_pmos w=12u l=0.13u ng=8  $ 2x n for equal edges
.ends
