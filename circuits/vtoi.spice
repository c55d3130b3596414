.subckt vtoi vctrl en ib tune_p tune_n vdd vddh vss

* enable
xmenp enb en vddh vddh sg13_hv_pmos w=1u l=0.45u  $ static inverter for the clamps
xmenn enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
xmcli ib enb vss vss sg13_hv_nmos w=2u l=0.45u  $ takes ib and shuts every mirror while en is low
xmclp pbias en vddh vddh sg13_hv_pmos w=1u l=0.45u  $ pmos mirror off while en is low

* bias current input
xmib ib ib vss vss sg13_hv_nmos w=20u l=2u ng=4  $ ib diode, vgs near 0.9 V keeps ib inside its compliance
xmpb pbias ib vss vss sg13_hv_nmos w=10u l=2u ng=2  $ 25 uA into the pmos diode
xmpd pbias pbias vddh vddh sg13_hv_pmos w=10u l=2u ng=2  $ pmos diode, 25 uA

* reference, 25 uA into 24 kOhm
xmpr vref_raw pbias vddh vddh sg13_hv_pmos w=10u l=2u ng=2  $ 25 uA, same device as the diode
xrref vref_raw vss vss rppd w=0.5u l=46.6u  $ 0.6 V = ib/2 * R, tracks V_BG through the bias resistor
xrvf vref_raw vref vss rhigh w=0.5u l=368u  $ 1 MOhm, with xcvf a 32 kHz pole, because ib's noise on vref
xcvf vref vss cap_cmim w=57.7u l=57.7u  $ would reach the tails as if it came on vctrl

* degenerated pmos pair
xmta source_a pbias vddh vddh sg13_hv_pmos w=36u l=2u ng=9  $ 90 uA tail of each side
xmtb source_b pbias vddh vddh sg13_hv_pmos w=36u l=2u ng=9
xrdeg source_a source_b vss rppd w=0.5u l=3.9u  $ 2 kOhm, so the window steers about 0.6 of each tail, same kind as the bias resistor
xmca drain_a vctrl source_a source_a sg13_hv_pmos w=120u l=1u ng=24  $ near weak inversion, so 2/gm stays small against 2.3 kOhm, own well
xmrb drain_b vref source_b source_b sg13_hv_pmos w=120u l=1u ng=24
xmda drain_a drain_a vss vss sg13_hv_nmos w=90u l=4u ng=18  $ 90 uA diode, long for low gm and noise, and wide enough to leave the pair 0.28 V of drain at vctrl = 0.35 V at slow
xmdb drain_b drain_b vss vss sg13_hv_nmos w=90u l=4u ng=18

* outputs into the ring's steering diodes. At 1.5 times the pair's current the diodes' shot noise
* falls against the tuning current, while the ring's steering follows only the ratio of the two
xmop tune_p drain_b vss vss sg13_hv_nmos w=135u l=4u ng=27  $ reference side, rises with vctrl, 135 uA
xmon tune_n drain_a vss vss sg13_hv_nmos w=135u l=4u ng=27  $ control side, falls with vctrl

.ends vtoi
