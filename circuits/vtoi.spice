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
xmpr vref pbias vddh vddh sg13_hv_pmos w=10u l=2u ng=2  $ 25 uA, same device as the diode
xrref vref vss vss rppd w=0.5u l=46.6u  $ 0.6 V = ib/2 * R, tracks V_BG through the bias resistor

* degenerated pmos pair
xmta source_a pbias vddh vddh sg13_hv_pmos w=8u l=2u ng=2  $ 20 uA tail of each side
xmtb source_b pbias vddh vddh sg13_hv_pmos w=8u l=2u ng=2
xrdeg source_a source_b vss rppd w=0.5u l=54.2u  $ 28 kOhm sets the gain, same kind as the bias resistor
xmca drain_a vctrl source_a source_a sg13_hv_pmos w=40u l=1u ng=8  $ near weak inversion, so 2/gm stays small against 28 kOhm, own well
xmrb drain_b vref source_b source_b sg13_hv_pmos w=40u l=1u ng=8
xmda drain_a drain_a vss vss sg13_hv_nmos w=20u l=2u ng=4  $ 20 uA diode, low vgs keeps the pair saturated at vctrl = 0.35 V
xmdb drain_b drain_b vss vss sg13_hv_nmos w=20u l=2u ng=4

* outputs
xmop tune_p drain_b vss vss sg13_hv_nmos w=5u l=2u  $ 1/4 of the reference side, rises with vctrl
xmon tune_n drain_a vss vss sg13_hv_nmos w=5u l=2u  $ 1/4 of the control side
xmfp tune_p ib vss vss sg13_hv_nmos w=17.2u l=2u ng=4  $ 43 uA fixed share of the input pairs
xmfn tune_n ib vss vss sg13_hv_nmos w=18.8u l=2u ng=4  $ 47 uA fixed share of the cross pairs

.ends vtoi
