.subckt xtal_osc xin xout en oe ref_loop ref_logic vddh vdd vss

* controls
* Each vddh-level control comes down to vdd through hv nmos pull-downs on a
* cross-coupled lv pmos pair, so that no pmos has its gate above its source.
xmc1 enb en vss vss sg13_hv_nmos w=0.5u l=0.45u  $ logic only
xmc2 enb en vddh vddh sg13_hv_pmos w=1u l=0.4u
xmc3 oeb oe vss vss sg13_hv_nmos w=0.5u l=0.45u
xmc4 oeb oe vddh vddh sg13_hv_pmos w=1u l=0.4u
xdc1 en enb en_lv enb_lv vdd vss xtal_osc_down
xdc2 oe oeb oe_lv oeb_lv vdd vss xtal_osc_down

* reference current
xr1 vddh nr vss rppd w=0.5u l=120u  $ 62 kohm, 19 uA typical, 14 uA at slow and 125 C
xmb1 nr en nb0 vss sg13_hv_nmos w=2u l=0.45u  $ enable switch
xmb2 nb0 nb0 vss vss sg13_hv_nmos w=2u l=2u  $ mirror master, long for matching
xmb3 nb0 enb vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds the mirrors off when disabled
xmb4 pt nb0 vss vss sg13_hv_nmos w=2u l=2u  $ 1:1
xmb5 pt pt vddh vddh sg13_hv_pmos w=4u l=2u  $ pmos master for the tails
xmb6 tail pt vddh vddh sg13_hv_pmos w=4u l=2u  $ regulator tail, 1:1
xmb7 tailg pt vddh vddh sg13_hv_pmos w=2u l=2u  $ amplitude-good tail, 1:2
xmb8 pkl nb0 vss vss sg13_hv_nmos w=0.4u l=2u  $ detector sink, 1:5
xmb9 rf nb0 vss vss sg13_hv_nmos w=0.4u l=2u  $ replica sink, 1:5
xmb10 ag nb0 vss vss sg13_hv_nmos w=0.5u l=2u  $ amplitude-good load, 1:4, half of its tail

* peak detector
* pk holds one follower drop below the crest of xin and rf one drop below its mean,
* so pk - rf is about 0.6 of the swing (body effect and crest current take the rest).
* roff (both halves) drops 0.1 V at ipd, so the pair below balances near 0.3 V peak
* and the swing settles at 0.35 to 0.45 V. roff and r1 are both rppd, so the offset
* tracks over corners.
xmd1 vddh xin pk vss sg13_hv_nmos w=20u l=0.5u  $ deep weak inversion, so the crest current costs little drop
xrd1 pk pkm vss rppd w=0.5u l=25u  $ half of roff, 13 kohm
xrd2 pkm pkl vss rppd w=0.5u l=25u  $ half of roff
xcd1 pk vss cap_cmim w=37u l=37u  $ 2 pF, 40 mV droop a cycle at 4 uA, follows a falling swing in 1 us
xmd2 vddh xlp rf vss sg13_hv_nmos w=20u l=0.5u  $ replica of xmd1
xrd3 xin xlp vss rhigh w=0.5u l=184u  $ 500 kohm
xcd2 xlp vss cap_cmim w=37u l=37u  $ 2 pF, pole near 160 kHz

* amplitude regulator
* The pair hands its tail to the first inverter's current source while the swing is
* small, and takes it away as pkl rises past rf. At start-up pkl sits 0.1 V below rf,
* so small-signal gm is 94% of its full value.
xmr1 nb1 pkl tail vddh sg13_hv_pmos w=20u l=1u  $ weak inversion, fully steered 0.1 V off balance
xmr2 vss rf tail vddh sg13_hv_pmos w=20u l=1u
xmr3 nb1 nb1 vss vss sg13_hv_nmos w=2u l=0.5u  $ source mirror master
xmr4 vsn nb1 vss vss sg13_hv_nmos w=96u l=0.5u ng=16  $ 48:1, 0.55 mA at slow and 125 C
xcb1 vsn vss cap_cmim w=58u l=58u  $ eight of 5 pF keep vsn quiet at 50 MHz, so the nmos keeps its gm
xcb2 vsn vss cap_cmim w=58u l=58u
xcb3 vsn vss cap_cmim w=58u l=58u
xcb4 vsn vss cap_cmim w=58u l=58u
xcb5 vsn vss cap_cmim w=58u l=58u
xcb6 vsn vss cap_cmim w=58u l=58u
xcb7 vsn vss cap_cmim w=58u l=58u
xcb8 vsn vss cap_cmim w=58u l=58u

* amplitude good
xma1 vss pkm tailg vddh sg13_hv_pmos w=20u l=1u  $ trips at about half the regulated swing
xma2 ag rf tailg vddh sg13_hv_pmos w=20u l=1u
xma5 ag enb vss vss sg13_hv_nmos w=0.5u l=0.45u  $ holds ag low when disabled, else it drifts to mid-supply and xma3, xma4 conduct
xma3 agbh ag vss vss sg13_hv_nmos w=0.5u l=0.45u  $ ag rests near 0.35 or 2.1 V, so no crowbar current
xma4 agbh ag vddh vddh sg13_hv_pmos w=1u l=0.4u
xdc3 ag agbh ag_lv agb_lv vdd vss xtal_osc_down

* pierce amplifier
* The amplifier follows the oscillator block of Fig. 3 and the staggered output buffer of
* Figs. 5 and 6 of "Design features of high-frequency CMOS ICs for crystal-stabilized
* oscillators" (translated title). The trip point, and so the dc level of xin and xout,
* sits near 1.6 V rather than vddh/2, because the nmos source stands on the current
* source. The swing of 0.4 V peak still stays clear of both rails at xin.
xmf1 xin en xout vss sg13_hv_nmos w=0.5u l=2u  $ weak feedback, mostly off at a 1.6 V bias
xmf2 xin enb xout vddh sg13_hv_pmos w=0.5u l=2u  $ weak feedback, near 100 kohm, so the bias settles in 1 us
xmf3 xin enb vss vss sg13_hv_nmos w=0.5u l=0.45u  $ parks xin low when disabled, so xout rests high and no pin floats
xmi1 xout xin vsn vss sg13_hv_nmos w=160u l=0.45u ng=32  $ wide for gm/id near 10 at 0.55 mA
xmi2 xout xin vddh vddh sg13_hv_pmos w=400u l=0.4u ng=80  $ 2.5x nmos, gm near the nmos's
xc1 xin vss cap_cmim w=75u l=75u  $ 8.4 pF, 10 pF with pad, board and amplifier
xc2 xout vss cap_cmim w=75u l=75u

* second inverter, ac coupled and self-biased on vdd
xcc xin x2 cap_cmim w=18u l=18u  $ 0.5 pF, 25x the inverter input; xin, because xout clips on vddh
xrb x2 y2 vss rhigh w=0.5u l=110u  $ 300 kohm self-bias
xm21 y2 x2 n2 vss sg13_lv_nmos w=1u l=0.3u  $ 2x lmin for gain and a small trip-point current
xm22 n2 en_lv vss vss sg13_lv_nmos w=2u l=0.13u  $ cuts the trip-point current when disabled
xm23 y2 x2 vdd vdd sg13_lv_pmos w=2u l=0.3u
xm24 y2 en_lv vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ parks y2 high when disabled
xi3 y2 y3 vdd vss xtal_osc_inv
xi4 y3 y4 vdd vss xtal_osc_inv

* amplitude-good retiming
* agb_lv moves over microseconds. The schmitt trigger squares it, and the latch lets
* it change only while y4 is high, when both nor gates are held low anyway, so no
* shortened pulse can reach ref_logic.
xs1 agb_lv ag_s vdd vss xtal_osc_schmitt
xml1 ag_s y4 ag_d vss sg13_lv_nmos w=0.5u l=0.13u  $ latch open while y4 is high
xml2 ag_s y3 ag_d vdd sg13_lv_pmos w=0.5u l=0.13u
xil ag_d agb_q vdd vss xtal_osc_inv
xmk1 k1 agb_q vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ keeper, active while y4 is low
xmk2 ag_d y4 k1 vdd sg13_lv_pmos w=0.3u l=0.13u
xmk3 ag_d y3 k2 vss sg13_lv_nmos w=0.3u l=0.13u
xmk4 k2 agb_q vss vss sg13_lv_nmos w=0.3u l=0.13u

* gating
xg1 y4 oeb_lv x_loop vdd vss xtal_osc_nor2
xg2 y4 agb_q x_logic vdd vss xtal_osc_nor2

* outputs
xd1 x_loop ref_loop vdd vss xtal_osc_driver
xd2 x_logic ref_logic vdd vss xtal_osc_driver
.ends xtal_osc

.subckt xtal_osc_inv a y vdd vss
xmn y a vss vss sg13_lv_nmos w=1u l=0.13u
xmp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends xtal_osc_inv

.subckt xtal_osc_down a a_b y y_b vdd vss
xmn1 y_b a vss vss sg13_hv_nmos w=1u l=0.45u  $ 5x the pmos at full gate drive
xmn2 y a_b vss vss sg13_hv_nmos w=1u l=0.45u
xmp1 y_b y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmp2 y y_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends xtal_osc_down

.subckt xtal_osc_schmitt a y vdd vss
xmp1 p a vdd vdd sg13_lv_pmos w=1u l=0.13u
xmp2 y a p vdd sg13_lv_pmos w=1u l=0.13u
xmp3 p y vss vdd sg13_lv_pmos w=0.5u l=0.13u  $ hysteresis near 0.2 V
xmn1 y a n vss sg13_lv_nmos w=0.5u l=0.13u
xmn2 n a vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn3 n y vdd vss sg13_lv_nmos w=0.25u l=0.13u
.ends xtal_osc_schmitt

.subckt xtal_osc_nor2 a b y vdd vss
xmn1 y a vss vss sg13_lv_nmos w=1u l=0.13u
xmn2 y b vss vss sg13_lv_nmos w=1u l=0.13u
xmp1 n a vdd vdd sg13_lv_pmos w=4u l=0.13u  $ stacked, twice the inverter's
xmp2 y b n vdd sg13_lv_pmos w=4u l=0.13u
.ends xtal_osc_nor2

.subckt xtal_osc_nand2 a b y vdd vss
xmn1 y a n vss sg13_lv_nmos w=2u l=0.13u  $ stacked, twice the inverter's
xmn2 n b vss vss sg13_lv_nmos w=2u l=0.13u
xmp1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xmp2 y b vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends xtal_osc_nand2

* break-before-make driver
* The pmos gate falls only after the nmos gate is low, and the nmos gate rises only
* after the pmos gate is high, so the output pair never conducts together.
.subckt xtal_osc_driver x out vdd vss
xgp x gnb gp vdd vss xtal_osc_nand2
xgn x gpb gn vdd vss xtal_osc_nor2
xip gp gpb vdd vss xtal_osc_inv
xig gn gnb vdd vss xtal_osc_inv
xmp out gp vdd vdd sg13_lv_pmos w=6u l=0.13u  $ 50 ps edges into 100 fF
xmn out gn vss vss sg13_lv_nmos w=3u l=0.13u
.ends xtal_osc_driver
