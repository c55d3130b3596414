* easel_strobe top level
.subckt easel_strobe xin xout ck0 ck90 ck180 ck270 fb_clk div4_clk ref_logic
+ xo_en xo_oe bias_en pll_en pfd_en pump_off preset div_rst sel1 sel0
+ band4 band3 band2 band1 band0 trim2 trim1 trim0 vddh vdd vss

* 2.5 V control levels
xlu_xo_en xo_en xo_en_h xo_en_hb vdd vddh vss level_up
xlu_xo_oe xo_oe xo_oe_h xo_oe_hb vdd vddh vss level_up
xlu_bias_en bias_en bias_en_h bias_en_hb vdd vddh vss level_up
xlu_pll_en pll_en pll_en_h pll_en_hb vdd vddh vss level_up
xlu_band4 band4 band_h4 band_hb4 vdd vddh vss level_up
xlu_band3 band3 band_h3 band_hb3 vdd vddh vss level_up
xlu_band2 band2 band_h2 band_hb2 vdd vddh vss level_up
xlu_band1 band1 band_h1 band_hb1 vdd vddh vss level_up
xlu_band0 band0 band_h0 band_hb0 vdd vddh vss level_up

* reference
xxo xin xout xo_en_h xo_oe_h ref_loop ref_logic vddh vdd vss xtal_osc

xbias bias_en_h vref ib_cp ib_vco ib_tail ib_div1 ib_div2 ib_div3 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4
+ vddh vdd vss bias

* phase detector, pump, filter
xpfd ref_loop fb_clk pfd_en pump_off up upb dn dnb vdd vss pfd
xcp up upb dn dnb trim2 trim1 trim0 ib_cp vctrl vdd vss charge_pump
xlf vctrl preset vref vdd vss loop_filter

* oscillator
xvtoi vctrl pll_en_h ib_vco tune_p tune_n vdd vddh vss vtoi
xvco tune_p tune_n ib_tail band_h4 band_h3 band_h2 band_h1 band_h0 pll_en_h i_p i_n q_p q_n vddh vss
+ ring_vco

* ck buffers
xck0 i_p i_n ib_buf0 pll_en_h ck0 vddh vdd vss cml_to_cmos
xck180 i_n i_p ib_buf1 pll_en_h ck180 vddh vdd vss cml_to_cmos
xck90 q_p q_n ib_buf2 pll_en_h ck90 vddh vdd vss cml_to_cmos
xck270 q_n q_p ib_buf3 pll_en_h ck270 vddh vdd vss cml_to_cmos

* feedback divider
xdiv1 i_p i_n ib_div1 pll_en_h d2_p d2_n vddh vss cml_div2
xdiv2 d2_p d2_n ib_div2 pll_en_h d4_p d4_n vddh vss cml_div2
xdiv4buf d4_p d4_n ib_buf4 pll_en_h div4_clk vddh vdd vss cml_to_cmos
xdiv div4_clk sel1 sel0 div_rst fb_clk vdd vss cmos_div

* q-side dummy of the first divider, running, so both ring stages see the same load
xdummy q_p q_n ib_div3 pll_en_h dummy_p dummy_n vddh vss cml_div2

* wire loads, estimated from a 300 um by 200 um floorplan at 0.2 fF/um
xw_ref ref_loop vss cparasitic c=20f
xw_fb fb_clk vss cparasitic c=20f
xw_up up vss cparasitic c=5f
xw_dn dn vss cparasitic c=5f
xw_vctrl vctrl vss cparasitic c=30f
xw_tp tune_p vss cparasitic c=10f
xw_tn tune_n vss cparasitic c=10f
xw_tail ib_tail vss cparasitic c=10f
xw_ip i_p vss cparasitic c=15f
xw_in i_n vss cparasitic c=15f
xw_qp q_p vss cparasitic c=15f
xw_qn q_n vss cparasitic c=15f
xw_d2p d2_p vss cparasitic c=10f
xw_d2n d2_n vss cparasitic c=10f
xw_d4p d4_p vss cparasitic c=10f
xw_d4n d4_n vss cparasitic c=10f
xw_div4 div4_clk vss cparasitic c=15f
xw_vref vref vss cparasitic c=20f
.ends easel_strobe
