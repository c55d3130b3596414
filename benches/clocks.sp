clocks: quadrature and duty at the ck outputs, ring on band 25 at 0.6 V

* supplies
vh vddh 0 {vddh}
vd vdd 0 {vdd}

* control voltage and static 2.5 V levels, each through 1 kohm
vctl control_source 0 0.6
rctl control_source vctrl 1k
ven en_source 0 {vddh}
ren en_source en 1k
vbias_en bias_en_source 0 {vddh}
rbias_en bias_en_source bias_en 1k
vband4 band4_source 0 {vddh}
rband4 band4_source band4 1k
vband3 band3_source 0 {vddh}
rband3 band3_source band3 1k
vband2 band2_source 0 0
rband2 band2_source band2 1k
vband1 band1_source 0 0
rband1 band1_source band1 1k
vband0 band0_source 0 {vddh}
rband0 band0_source band0 1k

* oscillator
xvtoi vctrl en ib_vco tune_p tune_n vdd vddh 0 vtoi
xring tune_p tune_n ib_tail band4 band3 band2 band1 band0 en i_p i_n q_p q_n vddh 0 ring_vco

* ck buffers and their loads
xck0 i_p i_n ib_buf0 en ck0 vddh vdd 0 cml_to_cmos
xck180 i_n i_p ib_buf1 en ck180 vddh vdd 0 cml_to_cmos
xck90 q_p q_n ib_buf2 en ck90 vddh vdd 0 cml_to_cmos
xck270 q_n q_p ib_buf3 en ck270 vddh vdd 0 cml_to_cmos
xcl0 ck0 0 cap_cmim w=8.16u l=8.16u
xcl180 ck180 0 cap_cmim w=8.16u l=8.16u
xcl90 ck90 0 cap_cmim w=8.16u l=8.16u
xcl270 ck270 0 cap_cmim w=8.16u l=8.16u

* feedback divider to div4_clk and the q-side dummy
xdiv1 i_p i_n ib_div1 en d2_p d2_n vddh 0 cml_div2
xdiv2 d2_p d2_n ib_div2 en d4_p d4_n vddh 0 cml_div2
xdiv4buf d4_p d4_n ib_buf4 en div4_clk vddh vdd 0 cml_to_cmos
xdummy q_p q_n ib_div3 en dummy_p dummy_n vddh 0 cml_div2

* bias, with the pump input as a diode
xbias bias_en vref ib_cp ib_vco ib_tail ib_div1 ib_div2 ib_div3 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4
+ vddh vdd 0 bias
xmcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u

* wire estimates of the top level
xw_vctrl vctrl 0 cparasitic c=30f
xw_tp tune_p 0 cparasitic c=10f
xw_tn tune_n 0 cparasitic c=10f
xw_tail ib_tail 0 cparasitic c=10f
xw_ip i_p 0 cparasitic c=15f
xw_in i_n 0 cparasitic c=15f
xw_qp q_p 0 cparasitic c=15f
xw_qn q_n 0 cparasitic c=15f
xw_d2p d2_p 0 cparasitic c=10f
xw_d2n d2_n 0 cparasitic c=10f
xw_d4p d4_p 0 cparasitic c=10f
xw_d4n d4_n 0 cparasitic c=10f
xw_div4 div4_clk 0 cparasitic c=15f
xw_vref vref 0 cparasitic c=20f

* a 100 ps kick starts the ring at once
ikick i_n 0 pulse(0 300u 10p 20p 20p 100p)

* starting point of each corner, the operating point solved there (fast stepped down
* from 27 C), with nodes near vddh written against it. Source stepping alone fails on
* this deck at slow and fast, so each corner starts from its own point, told apart by
* its vddh.
.if (vddh < 2.45)
.nodeset v(band0)={vddh} v(band0_source)={vddh} v(band1)=0 v(band1_source)=0 v(band2)=0 v(band2_source)=0
.nodeset v(band3)={vddh} v(band3_source)={vddh} v(band4)={vddh} v(band4_source)={vddh} v(bias_en)={vddh} v(bias_en_source)={vddh}
.nodeset v(ck0)=1.14 v(ck180)=1.14 v(ck270)=1.14 v(ck90)=1.14 v(control_source)=0.6 v(d2_n)={vddh-0.19}
.nodeset v(d2_p)={vddh-0.19} v(d4_n)={vddh-0.19} v(d4_p)={vddh-0.19} v(div4_clk)=1.14 v(dummy_n)={vddh-0.19} v(dummy_p)={vddh-0.19}
.nodeset v(en)={vddh} v(en_source)={vddh} v(i_n)={vddh-0.355} v(i_p)={vddh-0.355} v(ib_buf0)=0.944 v(ib_buf1)=0.944
.nodeset v(ib_buf2)=0.944 v(ib_buf3)=0.944 v(ib_buf4)=0.944 v(ib_cp)=0.74 v(ib_div1)=0.912 v(ib_div2)=0.912
.nodeset v(ib_div3)=0.912 v(ib_tail)={vddh-0.347} v(ib_vco)=0.921 v(q_n)={vddh-0.355} v(q_p)={vddh-0.355} v(tune_n)={vddh-1.03}
.nodeset v(tune_p)={vddh-1.02} v(vctrl)=0.6 v(vref)=0.61 v(xbias.ctl)=0.977 v(xbias.ctlv)=0.847 v(xbias.dbg)=0.984
.nodeset v(xbias.dra)=0.732 v(xbias.drb)=0.658 v(xbias.dvi)=0.984 v(xbias.enb)=1.04e-07 v(xbias.gfn)=0.972 v(xbias.gfp)=0.213
.nodeset v(xbias.na)=0.598 v(xbias.nb)=0.598 v(xbias.nbg)=1.04 v(xbias.ncp)=0.909 v(xbias.ne)=0.524 v(xbias.ng)=0.962
.nodeset v(xbias.ngs)=0.173 v(xbias.nq3)=0.618 v(xbias.nr1)=0.533 v(xbias.nr2)=0.457 v(xbias.nr3)=0.381 v(xbias.nr4)=0.304
.nodeset v(xbias.nr5)=0.228 v(xbias.nr6)=0.152 v(xbias.nr7)=0.0761 v(xbias.nsv)=0.104 v(xbias.nt1)=0.608 v(xbias.nt2)=0.617
.nodeset v(xbias.nx)=0.609 v(xbias.pcp)=0.656 v(xbias.pg)=1.23 v(xbias.pgm)={vddh-1.11} v(xbias.pgv)={vddh-1.06} v(xbias.prd)=0.674
.nodeset v(xbias.sbg)=1.24 v(xbias.sbg_up)=0.0045 v(xbias.sgm_up)=0.00558 v(xbias.srp)={vddh-1.07} v(xbias.svi)=1.25 v(xbias.vmid)=0.605
.nodeset v(xbias.vrep)=0.61 v(xbias.xrk)=0.0925 v(xbias.xrl)=0.0964 v(xck0.ap)=0.531 v(xck0.bias)=0.944 v(xck0.bp)=0.531
.nodeset v(xck0.cp)=1.09 v(xck0.dp)=2.36e-06 v(xck0.en_lb)=1.56e-08 v(xck0.fn)={vddh-0.984} v(xck0.fp)={vddh-0.984} v(xck0.ln)={vddh-0.284}
.nodeset v(xck0.lp)={vddh-0.284} v(xck0.tn)=0.716 v(xck0.tp)=0.716 v(xck180.ap)=0.531 v(xck180.bias)=0.944 v(xck180.bp)=0.531
.nodeset v(xck180.cp)=1.09 v(xck180.dp)=2.36e-06 v(xck180.en_lb)=1.56e-08 v(xck180.fn)={vddh-0.984} v(xck180.fp)={vddh-0.984} v(xck180.ln)={vddh-0.284}
.nodeset v(xck180.lp)={vddh-0.284} v(xck180.tn)=0.716 v(xck180.tp)=0.716 v(xck270.ap)=0.531 v(xck270.bias)=0.944 v(xck270.bp)=0.531
.nodeset v(xck270.cp)=1.09 v(xck270.dp)=2.36e-06 v(xck270.en_lb)=1.56e-08 v(xck270.fn)={vddh-0.984} v(xck270.fp)={vddh-0.984} v(xck270.ln)={vddh-0.284}
.nodeset v(xck270.lp)={vddh-0.284} v(xck270.tn)=0.716 v(xck270.tp)=0.716 v(xck90.ap)=0.531 v(xck90.bias)=0.944 v(xck90.bp)=0.531
.nodeset v(xck90.cp)=1.09 v(xck90.dp)=2.36e-06 v(xck90.en_lb)=1.56e-08 v(xck90.fn)={vddh-0.984} v(xck90.fp)={vddh-0.984} v(xck90.ln)={vddh-0.284}
.nodeset v(xck90.lp)={vddh-0.284} v(xck90.tn)=0.716 v(xck90.tp)=0.716 v(xdiv1.bias)=0.893 v(xdiv1.ck_n)={vddh-1.06} v(xdiv1.ck_p)={vddh-1.06}
.nodeset v(xdiv1.cm)=0.601 v(xdiv1.cs)=0.601 v(xdiv1.ed)=0.235 v(xdiv1.em)=0.219 v(xdiv1.en_b)=1.04e-07 v(xdiv1.es)=0.219
.nodeset v(xdiv1.esn)=0.219 v(xdiv1.esp)=0.219 v(xdiv1.hm)={vddh-0.879} v(xdiv1.hs)={vddh-0.879} v(xdiv1.m_n)={vddh-0.19} v(xdiv1.m_p)={vddh-0.19}
.nodeset v(xdiv1.sn)=1.1 v(xdiv1.sp)=1.1 v(xdiv1.tm)={vddh-0.879} v(xdiv1.ts)={vddh-0.879} v(xdiv2.bias)=0.893 v(xdiv2.ck_n)={vddh-0.891}
.nodeset v(xdiv2.ck_p)={vddh-0.891} v(xdiv2.cm)=0.766 v(xdiv2.cs)=0.766 v(xdiv2.ed)=0.235 v(xdiv2.em)=0.219 v(xdiv2.en_b)=1.04e-07
.nodeset v(xdiv2.es)=0.219 v(xdiv2.esn)=0.219 v(xdiv2.esp)=0.219 v(xdiv2.hm)={vddh-0.879} v(xdiv2.hs)={vddh-0.879} v(xdiv2.m_n)={vddh-0.19}
.nodeset v(xdiv2.m_p)={vddh-0.19} v(xdiv2.sn)={vddh-1.11} v(xdiv2.sp)={vddh-1.11} v(xdiv2.tm)={vddh-0.879} v(xdiv2.ts)={vddh-0.879} v(xdiv4buf.ap)=0.531
.nodeset v(xdiv4buf.bias)=0.944 v(xdiv4buf.bp)=0.531 v(xdiv4buf.cp)=1.09 v(xdiv4buf.dp)=2.36e-06 v(xdiv4buf.en_lb)=1.56e-08 v(xdiv4buf.fn)={vddh-0.819}
.nodeset v(xdiv4buf.fp)={vddh-0.819} v(xdiv4buf.ln)={vddh-0.287} v(xdiv4buf.lp)={vddh-0.287} v(xdiv4buf.tn)=0.88 v(xdiv4buf.tp)=0.88 v(xdummy.bias)=0.893
.nodeset v(xdummy.ck_n)={vddh-1.06} v(xdummy.ck_p)={vddh-1.06} v(xdummy.cm)=0.601 v(xdummy.cs)=0.601 v(xdummy.ed)=0.235 v(xdummy.em)=0.219
.nodeset v(xdummy.en_b)=1.04e-07 v(xdummy.es)=0.219 v(xdummy.esn)=0.219 v(xdummy.esp)=0.219 v(xdummy.hm)={vddh-0.879} v(xdummy.hs)={vddh-0.879}
.nodeset v(xdummy.m_n)={vddh-0.19} v(xdummy.m_p)={vddh-0.19} v(xdummy.sn)=1.1 v(xdummy.sp)=1.1 v(xdummy.tm)={vddh-0.879} v(xdummy.ts)={vddh-0.879}
.nodeset v(xring.copy_b)=0.0387 v(xring.copy_d)=1.12 v(xring.copy_o)={vddh-0.135} v(xring.copy_p)={vddh-0.135} v(xring.copy_s)=0.608 v(xring.emitter_q3)={vddh-1.06}
.nodeset v(xring.emitter_q4)={vddh-1.06} v(xring.emitter_q7)={vddh-1.06} v(xring.emitter_q8)={vddh-1.06} v(xring.fixed_gate)={vddh-0.347} v(xring.in_b0)=0 v(xring.in_b1)=0
.nodeset v(xring.in_b2)=0 v(xring.in_b3)=0 v(xring.in_b4)=0 v(xring.ip_b0)=0 v(xring.ip_b1)=0 v(xring.ip_b2)=0
.nodeset v(xring.ip_b3)=0 v(xring.ip_b4)=0 v(xring.latch_i)={vddh-1.1} v(xring.latch_q)={vddh-1.1} v(xring.level)={vddh-0.369} v(xring.li_b)=0.0381
.nodeset v(xring.li_s)=0.62 v(xring.lq_b)=0.0381 v(xring.lq_s)=0.62 v(xring.net_0_5_28_02)=0 v(xring.net_0_5_n38_1)=0 v(xring.net_30_61_19_75)=0
.nodeset v(xring.net_30_61_n27_25)=0 v(xring.net_50_23_19_75)=0 v(xring.net_50_23_n20_25)=0 v(xring.net_n47_81_20_45)=0 v(xring.net_n47_81_n27_35)=0 v(xring.net_n49_01_34_45)=0
.nodeset v(xring.net_n49_01_n33_85)=0 v(xring.net_n50_96_20_45)=0 v(xring.net_n50_96_n23_35)=0 v(xring.net_n54_11_20_45)=0 v(xring.net_n54_11_n23_35)=0 v(xring.net_n60_43_20_45)=0
.nodeset v(xring.net_n60_43_n19_85)=0 v(xring.net_n69_83_34_45)=0 v(xring.net_n69_83_n33_85)=0 v(xring.net_n82_62_n101_15)=0 v(xring.net_n84_42_n101_15)=0 v(xring.net_n84_42_n101_58)={vddh-0.347}
.nodeset v(xring.net_n86_22_n101_15)=0 v(xring.net_n86_22_n78_15)={vddh-0.347} v(xring.net_n88_02_n101_15)=0 v(xring.net_n88_02_n101_58)={vddh-0.347} v(xring.net_n89_82_n101_15)=0 v(xring.net_n89_82_n78_15)={vddh-0.347}
.nodeset v(xring.net_n8_5_28_02)=0 v(xring.net_n8_5_n38_1)=0 v(xring.net_n91_62_n101_15)=0 v(xring.net_n91_62_n101_58)={vddh-0.347} v(xring.net_n93_42_n101_15)=0 v(xring.net_n93_42_n78_15)={vddh-0.347}
.nodeset v(xring.net_n95_22_n101_15)=0 v(xring.net_n95_22_n101_58)={vddh-0.347} v(xring.qn_b0)=0 v(xring.qn_b1)=0 v(xring.qn_b2)=0 v(xring.qn_b3)=0
.nodeset v(xring.qn_b4)=0 v(xring.qp_b0)=0 v(xring.qp_b1)=0 v(xring.qp_b2)=0 v(xring.qp_b3)=0 v(xring.qp_b4)=0
.nodeset v(xring.ref_b)=0.0399 v(xring.ref_s)=0.628 v(xring.sel0)=9.94e-08 v(xring.sel1)={vddh} v(xring.sel2)={vddh} v(xring.sel3)=9.94e-08
.nodeset v(xring.sel4)=9.94e-08 v(xring.steer_g)=0.895 v(xring.steer_i)=0.721 v(xring.steer_q)=0.721 v(xring.tail_i)={vddh-1.06} v(xring.tail_q)={vddh-1.06}
.nodeset v(xring.ti_b)=0.0385 v(xring.ti_s)=0.621 v(xring.tq_b)=0.0385 v(xring.tq_s)=0.621 v(xvtoi.drain_a)=0.876 v(xvtoi.drain_b)=0.863
.nodeset v(xvtoi.enb)=9.95e-08 v(xvtoi.pbias)=1.1 v(xvtoi.source_a)={vddh-0.962} v(xvtoi.source_b)={vddh-0.955} v(xvtoi.vref)=0.618 v(xvtoi.vref_raw)=0.618
.elseif (vddh > 2.55)
.nodeset v(band0)={vddh} v(band0_source)={vddh} v(band1)=0 v(band1_source)=0 v(band2)=0 v(band2_source)=0
.nodeset v(band3)={vddh} v(band3_source)={vddh} v(band4)={vddh} v(band4_source)={vddh} v(bias_en)={vddh} v(bias_en_source)={vddh}
.nodeset v(ck0)={vddh-1.36} v(ck180)={vddh-1.36} v(ck270)={vddh-1.36} v(ck90)={vddh-1.36} v(control_source)=0.6 v(d2_n)={vddh-0.158}
.nodeset v(d2_p)={vddh-0.158} v(d4_n)={vddh-0.158} v(d4_p)={vddh-0.158} v(div4_clk)={vddh-1.36} v(dummy_n)={vddh-0.158} v(dummy_p)={vddh-0.158}
.nodeset v(en)={vddh} v(en_source)={vddh} v(i_n)={vddh-0.214} v(i_p)={vddh-0.214} v(ib_buf0)=0.873 v(ib_buf1)=0.873
.nodeset v(ib_buf2)=0.873 v(ib_buf3)=0.873 v(ib_buf4)=0.873 v(ib_cp)=0.591 v(ib_div1)=1.01 v(ib_div2)=1.01
.nodeset v(ib_div3)=1.01 v(ib_tail)={vddh-1.16} v(ib_vco)=0.903 v(q_n)={vddh-0.214} v(q_p)={vddh-0.214} v(tune_n)={vddh-1.04}
.nodeset v(tune_p)={vddh-1.04} v(vctrl)=0.6 v(vref)=0.594 v(xbias.ctl)=0.865 v(xbias.ctlv)=0.87 v(xbias.dbg)=0.871
.nodeset v(xbias.dra)=0.733 v(xbias.drb)=0.686 v(xbias.dvi)=0.871 v(xbias.enb)=4.63e-10 v(xbias.gfn)=0.966 v(xbias.gfp)=0.177
.nodeset v(xbias.na)=0.783 v(xbias.nb)=0.783 v(xbias.nbg)=1.01 v(xbias.ncp)=0.899 v(xbias.ne)=0.74 v(xbias.ng)=0.891
.nodeset v(xbias.ngs)=0.125 v(xbias.nq3)=0.792 v(xbias.nr1)=0.517 v(xbias.nr2)=0.443 v(xbias.nr3)=0.369 v(xbias.nr4)=0.295
.nodeset v(xbias.nr5)=0.222 v(xbias.nr6)=0.148 v(xbias.nr7)=0.0738 v(xbias.nsv)=0.101 v(xbias.nt1)=0.591 v(xbias.nt2)=0.599
.nodeset v(xbias.nx)=0.591 v(xbias.pcp)=0.796 v(xbias.pg)={vddh-1} v(xbias.pgm)={vddh-1.03} v(xbias.pgv)={vddh-1.04} v(xbias.prd)=1.2
.nodeset v(xbias.sbg)={vddh-1.14} v(xbias.sbg_up)=0.0059 v(xbias.sgm_up)=0.00956 v(xbias.srp)={vddh-1.28} v(xbias.svi)={vddh-1.34} v(xbias.vmid)=0.589
.nodeset v(xbias.vrep)=0.594 v(xbias.xrk)=0.0671 v(xbias.xrl)=0.0705 v(xck0.ap)=0.579 v(xck0.bias)=0.873 v(xck0.bp)=0.579
.nodeset v(xck0.cp)=1.19 v(xck0.dp)=3.98e-07 v(xck0.en_lb)=3.86e-10 v(xck0.fn)={vddh-1.02} v(xck0.fp)={vddh-1.02} v(xck0.ln)={vddh-0.217}
.nodeset v(xck0.lp)={vddh-0.217} v(xck0.tn)=0.773 v(xck0.tp)=0.773 v(xck180.ap)=0.579 v(xck180.bias)=0.873 v(xck180.bp)=0.579
.nodeset v(xck180.cp)=1.19 v(xck180.dp)=3.98e-07 v(xck180.en_lb)=3.86e-10 v(xck180.fn)={vddh-1.02} v(xck180.fp)={vddh-1.02} v(xck180.ln)={vddh-0.217}
.nodeset v(xck180.lp)={vddh-0.217} v(xck180.tn)=0.773 v(xck180.tp)=0.773 v(xck270.ap)=0.579 v(xck270.bias)=0.873 v(xck270.bp)=0.579
.nodeset v(xck270.cp)=1.19 v(xck270.dp)=3.98e-07 v(xck270.en_lb)=3.86e-10 v(xck270.fn)={vddh-1.02} v(xck270.fp)={vddh-1.02} v(xck270.ln)={vddh-0.217}
.nodeset v(xck270.lp)={vddh-0.217} v(xck270.tn)=0.773 v(xck270.tp)=0.773 v(xck90.ap)=0.579 v(xck90.bias)=0.873 v(xck90.bp)=0.579
.nodeset v(xck90.cp)=1.19 v(xck90.dp)=3.98e-07 v(xck90.en_lb)=3.86e-10 v(xck90.fn)={vddh-1.02} v(xck90.fp)={vddh-1.02} v(xck90.ln)={vddh-0.217}
.nodeset v(xck90.lp)={vddh-0.217} v(xck90.tn)=0.773 v(xck90.tp)=0.773 v(xdiv1.bias)=1.01 v(xdiv1.ck_n)={vddh-1.06} v(xdiv1.ck_p)={vddh-1.06}
.nodeset v(xdiv1.cm)=0.704 v(xdiv1.cs)=0.704 v(xdiv1.ed)=0.179 v(xdiv1.em)=0.179 v(xdiv1.en_b)=4.1e-10 v(xdiv1.es)=0.179
.nodeset v(xdiv1.esn)=0.179 v(xdiv1.esp)=0.179 v(xdiv1.hm)={vddh-1} v(xdiv1.hs)={vddh-1} v(xdiv1.m_n)={vddh-0.158} v(xdiv1.m_p)={vddh-0.158}
.nodeset v(xdiv1.sn)={vddh-1.24} v(xdiv1.sp)={vddh-1.24} v(xdiv1.tm)={vddh-1} v(xdiv1.ts)={vddh-1} v(xdiv2.bias)=1.01 v(xdiv2.ck_n)={vddh-1.01}
.nodeset v(xdiv2.ck_p)={vddh-1.01} v(xdiv2.cm)=0.76 v(xdiv2.cs)=0.76 v(xdiv2.ed)=0.179 v(xdiv2.em)=0.179 v(xdiv2.en_b)=4.1e-10
.nodeset v(xdiv2.es)=0.179 v(xdiv2.esn)=0.179 v(xdiv2.esp)=0.179 v(xdiv2.hm)={vddh-1} v(xdiv2.hs)={vddh-1} v(xdiv2.m_n)={vddh-0.158}
.nodeset v(xdiv2.m_p)={vddh-0.158} v(xdiv2.sn)={vddh-1.19} v(xdiv2.sp)={vddh-1.19} v(xdiv2.tm)={vddh-1} v(xdiv2.ts)={vddh-1} v(xdiv4buf.ap)=0.579
.nodeset v(xdiv4buf.bias)=0.873 v(xdiv4buf.bp)=0.579 v(xdiv4buf.cp)=1.19 v(xdiv4buf.dp)=3.98e-07 v(xdiv4buf.en_lb)=3.86e-10 v(xdiv4buf.fn)={vddh-0.964}
.nodeset v(xdiv4buf.fp)={vddh-0.964} v(xdiv4buf.ln)={vddh-0.218} v(xdiv4buf.lp)={vddh-0.218} v(xdiv4buf.tn)=0.829 v(xdiv4buf.tp)=0.829 v(xdummy.bias)=1.01
.nodeset v(xdummy.ck_n)={vddh-1.06} v(xdummy.ck_p)={vddh-1.06} v(xdummy.cm)=0.704 v(xdummy.cs)=0.704 v(xdummy.ed)=0.179 v(xdummy.em)=0.179
.nodeset v(xdummy.en_b)=4.1e-10 v(xdummy.es)=0.179 v(xdummy.esn)=0.179 v(xdummy.esp)=0.179 v(xdummy.hm)={vddh-1} v(xdummy.hs)={vddh-1}
.nodeset v(xdummy.m_n)={vddh-0.158} v(xdummy.m_p)={vddh-0.158} v(xdummy.sn)={vddh-1.24} v(xdummy.sp)={vddh-1.24} v(xdummy.tm)={vddh-1} v(xdummy.ts)={vddh-1}
.nodeset v(xring.copy_b)=0.013 v(xring.copy_d)={vddh-1.08} v(xring.copy_o)={vddh-0.085} v(xring.copy_p)={vddh-0.0847} v(xring.copy_s)=0.364 v(xring.emitter_q3)={vddh-1.06}
.nodeset v(xring.emitter_q4)={vddh-1.06} v(xring.emitter_q7)={vddh-1.06} v(xring.emitter_q8)={vddh-1.06} v(xring.fixed_gate)={vddh-1.16} v(xring.in_b0)=-9.07e-19 v(xring.in_b1)=5.55e-19
.nodeset v(xring.in_b2)=1.54e-19 v(xring.in_b3)=-2.1e-19 v(xring.in_b4)=-1.01e-18 v(xring.ip_b0)=-7.91e-19 v(xring.ip_b1)=-1.53e-19 v(xring.ip_b2)=1.08e-19
.nodeset v(xring.ip_b3)=-3.42e-19 v(xring.ip_b4)=-1.07e-18 v(xring.latch_i)={vddh-1.08} v(xring.latch_q)={vddh-1.08} v(xring.level)={vddh-0.215} v(xring.li_b)=0.0126
.nodeset v(xring.li_s)=0.36 v(xring.lq_b)=0.0126 v(xring.lq_s)=0.36 v(xring.net_0_5_28_02)=0 v(xring.net_0_5_n38_1)=0 v(xring.net_30_61_19_75)=0
.nodeset v(xring.net_30_61_n27_25)=0 v(xring.net_50_23_19_75)=0 v(xring.net_50_23_n20_25)=0 v(xring.net_n47_81_20_45)=0 v(xring.net_n47_81_n27_35)=0 v(xring.net_n49_01_34_45)=0
.nodeset v(xring.net_n49_01_n33_85)=0 v(xring.net_n50_96_20_45)=0 v(xring.net_n50_96_n23_35)=0 v(xring.net_n54_11_20_45)=0 v(xring.net_n54_11_n23_35)=0 v(xring.net_n60_43_20_45)=0
.nodeset v(xring.net_n60_43_n19_85)=0 v(xring.net_n69_83_34_45)=0 v(xring.net_n69_83_n33_85)=0 v(xring.net_n82_62_n101_15)=0 v(xring.net_n84_42_n101_15)=0 v(xring.net_n84_42_n101_58)={vddh-1.16}
.nodeset v(xring.net_n86_22_n101_15)=0 v(xring.net_n86_22_n78_15)={vddh-1.16} v(xring.net_n88_02_n101_15)=0 v(xring.net_n88_02_n101_58)={vddh-1.16} v(xring.net_n89_82_n101_15)=0 v(xring.net_n89_82_n78_15)={vddh-1.16}
.nodeset v(xring.net_n8_5_28_02)=0 v(xring.net_n8_5_n38_1)=0 v(xring.net_n91_62_n101_15)=0 v(xring.net_n91_62_n101_58)={vddh-1.16} v(xring.net_n93_42_n101_15)=0 v(xring.net_n93_42_n78_15)={vddh-1.16}
.nodeset v(xring.net_n95_22_n101_15)=0 v(xring.net_n95_22_n101_58)={vddh-1.16} v(xring.qn_b0)=3.35e-19 v(xring.qn_b1)=-1.13e-18 v(xring.qn_b2)=6.21e-19 v(xring.qn_b3)=8.99e-19
.nodeset v(xring.qn_b4)=9.42e-19 v(xring.qp_b0)=-4.06e-19 v(xring.qp_b1)=-1.06e-18 v(xring.qp_b2)=7.37e-19 v(xring.qp_b3)=-1.08e-18 v(xring.qp_b4)=-8.86e-19
.nodeset v(xring.ref_b)=0.013 v(xring.ref_s)=0.363 v(xring.sel0)=1.35e-10 v(xring.sel1)={vddh} v(xring.sel2)={vddh} v(xring.sel3)=1.35e-10
.nodeset v(xring.sel4)=1.35e-10 v(xring.steer_g)=0.82 v(xring.steer_i)=0.781 v(xring.steer_q)=0.781 v(xring.tail_i)={vddh-1.06} v(xring.tail_q)={vddh-1.06}
.nodeset v(xring.ti_b)=0.0126 v(xring.ti_s)=0.361 v(xring.tq_b)=0.0126 v(xring.tq_s)=0.361 v(xvtoi.drain_a)=0.873 v(xvtoi.drain_b)=0.869
.nodeset v(xvtoi.enb)=4.19e-10 v(xvtoi.pbias)={vddh-1.21} v(xvtoi.source_a)={vddh-1.17} v(xvtoi.source_b)={vddh-1.17} v(xvtoi.vref)=0.606 v(xvtoi.vref_raw)=0.606
.else
.nodeset v(band0)={vddh} v(band0_source)={vddh} v(band1)=0 v(band1_source)=0 v(band2)=0 v(band2_source)=0
.nodeset v(band3)={vddh} v(band3_source)={vddh} v(band4)={vddh} v(band4_source)={vddh} v(bias_en)={vddh} v(bias_en_source)={vddh}
.nodeset v(ck0)=1.2 v(ck180)=1.2 v(ck270)=1.2 v(ck90)=1.2 v(control_source)=0.6 v(d2_n)={vddh-0.169}
.nodeset v(d2_p)={vddh-0.169} v(d4_n)={vddh-0.169} v(d4_p)={vddh-0.169} v(div4_clk)=1.2 v(dummy_n)={vddh-0.169} v(dummy_p)={vddh-0.169}
.nodeset v(en)={vddh} v(en_source)={vddh} v(i_n)={vddh-0.277} v(i_p)={vddh-0.277} v(ib_buf0)=0.906 v(ib_buf1)=0.906
.nodeset v(ib_buf2)=0.906 v(ib_buf3)=0.906 v(ib_buf4)=0.906 v(ib_cp)=0.655 v(ib_div1)=0.967 v(ib_div2)=0.967
.nodeset v(ib_div3)=0.967 v(ib_tail)={vddh-0.795} v(ib_vco)=0.922 v(q_n)={vddh-0.277} v(q_p)={vddh-0.277} v(tune_n)={vddh-1.04}
.nodeset v(tune_p)={vddh-1.04} v(vctrl)=0.6 v(vref)=0.603 v(xbias.ctl)=0.918 v(xbias.ctlv)=0.876 v(xbias.dbg)=0.924
.nodeset v(xbias.dra)=0.743 v(xbias.drb)=0.687 v(xbias.dvi)=0.925 v(xbias.enb)=2.81e-10 v(xbias.gfn)=0.979 v(xbias.gfp)=0.18
.nodeset v(xbias.na)=0.709 v(xbias.nb)=0.709 v(xbias.nbg)=1.03 v(xbias.ncp)=0.915 v(xbias.ne)=0.654 v(xbias.ng)=0.923
.nodeset v(xbias.ngs)=0.139 v(xbias.nq3)=0.723 v(xbias.nr1)=0.525 v(xbias.nr2)=0.45 v(xbias.nr3)=0.375 v(xbias.nr4)=0.3
.nodeset v(xbias.nr5)=0.225 v(xbias.nr6)=0.15 v(xbias.nr7)=0.075 v(xbias.nsv)=0.102 v(xbias.nt1)=0.6 v(xbias.nt2)=0.608
.nodeset v(xbias.nx)=0.6 v(xbias.pcp)=0.711 v(xbias.pg)={vddh-1.07} v(xbias.pgm)={vddh-1.07} v(xbias.pgv)={vddh-1.07} v(xbias.prd)=0.971
.nodeset v(xbias.sbg)={vddh-1.1} v(xbias.sbg_up)=0.00526 v(xbias.sgm_up)=0.00757 v(xbias.srp)={vddh-1.16} v(xbias.svi)={vddh-1.21} v(xbias.vmid)=0.597
.nodeset v(xbias.vrep)=0.603 v(xbias.xrk)=0.0748 v(xbias.xrl)=0.0784 v(xck0.ap)=0.554 v(xck0.bias)=0.906 v(xck0.bp)=0.554
.nodeset v(xck0.cp)=1.14 v(xck0.dp)=4e-07 v(xck0.en_lb)=1.54e-10 v(xck0.fn)={vddh-1.01} v(xck0.fp)={vddh-1.01} v(xck0.ln)={vddh-0.235}
.nodeset v(xck0.lp)={vddh-0.235} v(xck0.tn)=0.72 v(xck0.tp)=0.72 v(xck180.ap)=0.554 v(xck180.bias)=0.906 v(xck180.bp)=0.554
.nodeset v(xck180.cp)=1.14 v(xck180.dp)=4e-07 v(xck180.en_lb)=1.54e-10 v(xck180.fn)={vddh-1.01} v(xck180.fp)={vddh-1.01} v(xck180.ln)={vddh-0.235}
.nodeset v(xck180.lp)={vddh-0.235} v(xck180.tn)=0.72 v(xck180.tp)=0.72 v(xck270.ap)=0.554 v(xck270.bias)=0.906 v(xck270.bp)=0.554
.nodeset v(xck270.cp)=1.14 v(xck270.dp)=4e-07 v(xck270.en_lb)=1.54e-10 v(xck270.fn)={vddh-1.01} v(xck270.fp)={vddh-1.01} v(xck270.ln)={vddh-0.235}
.nodeset v(xck270.lp)={vddh-0.235} v(xck270.tn)=0.72 v(xck270.tp)=0.72 v(xck90.ap)=0.554 v(xck90.bias)=0.906 v(xck90.bp)=0.554
.nodeset v(xck90.cp)=1.14 v(xck90.dp)=4e-07 v(xck90.en_lb)=1.54e-10 v(xck90.fn)={vddh-1.01} v(xck90.fp)={vddh-1.01} v(xck90.ln)={vddh-0.235}
.nodeset v(xck90.lp)={vddh-0.235} v(xck90.tn)=0.72 v(xck90.tp)=0.72 v(xdiv1.bias)=0.964 v(xdiv1.ck_n)={vddh-1.07} v(xdiv1.ck_p)={vddh-1.07}
.nodeset v(xdiv1.cm)=0.631 v(xdiv1.cs)=0.631 v(xdiv1.ed)=0.196 v(xdiv1.em)=0.194 v(xdiv1.en_b)=3.8e-10 v(xdiv1.es)=0.194
.nodeset v(xdiv1.esn)=0.194 v(xdiv1.esp)=0.194 v(xdiv1.hm)={vddh-0.951} v(xdiv1.hs)={vddh-0.951} v(xdiv1.m_n)={vddh-0.169} v(xdiv1.m_p)={vddh-0.169}
.nodeset v(xdiv1.sn)=1.24 v(xdiv1.sp)=1.24 v(xdiv1.tm)={vddh-0.951} v(xdiv1.ts)={vddh-0.951} v(xdiv2.bias)=0.964 v(xdiv2.ck_n)={vddh-0.96}
.nodeset v(xdiv2.ck_p)={vddh-0.96} v(xdiv2.cm)=0.738 v(xdiv2.cs)=0.738 v(xdiv2.ed)=0.196 v(xdiv2.em)=0.194 v(xdiv2.en_b)=3.8e-10
.nodeset v(xdiv2.es)=0.194 v(xdiv2.esn)=0.194 v(xdiv2.esp)=0.194 v(xdiv2.hm)={vddh-0.951} v(xdiv2.hs)={vddh-0.951} v(xdiv2.m_n)={vddh-0.169}
.nodeset v(xdiv2.m_p)={vddh-0.169} v(xdiv2.sn)={vddh-1.15} v(xdiv2.sp)={vddh-1.15} v(xdiv2.tm)={vddh-0.951} v(xdiv2.ts)={vddh-0.951} v(xdiv4buf.ap)=0.554
.nodeset v(xdiv4buf.bias)=0.906 v(xdiv4buf.bp)=0.554 v(xdiv4buf.cp)=1.14 v(xdiv4buf.dp)=4e-07 v(xdiv4buf.en_lb)=1.54e-10 v(xdiv4buf.fn)={vddh-0.904}
.nodeset v(xdiv4buf.fp)={vddh-0.904} v(xdiv4buf.ln)={vddh-0.237} v(xdiv4buf.lp)={vddh-0.237} v(xdiv4buf.tn)=0.827 v(xdiv4buf.tp)=0.827 v(xdummy.bias)=0.964
.nodeset v(xdummy.ck_n)={vddh-1.07} v(xdummy.ck_p)={vddh-1.07} v(xdummy.cm)=0.631 v(xdummy.cs)=0.631 v(xdummy.ed)=0.196 v(xdummy.em)=0.194
.nodeset v(xdummy.en_b)=3.8e-10 v(xdummy.es)=0.194 v(xdummy.esn)=0.194 v(xdummy.esp)=0.194 v(xdummy.hm)={vddh-0.951} v(xdummy.hs)={vddh-0.951}
.nodeset v(xdummy.m_n)={vddh-0.169} v(xdummy.m_p)={vddh-0.169} v(xdummy.sn)=1.24 v(xdummy.sp)=1.24 v(xdummy.tm)={vddh-0.951} v(xdummy.ts)={vddh-0.951}
.nodeset v(xring.copy_b)=0.0216 v(xring.copy_d)={vddh-1.17} v(xring.copy_o)={vddh-0.108} v(xring.copy_p)={vddh-0.108} v(xring.copy_s)=0.473 v(xring.emitter_q3)={vddh-1.07}
.nodeset v(xring.emitter_q4)={vddh-1.07} v(xring.emitter_q7)={vddh-1.07} v(xring.emitter_q8)={vddh-1.07} v(xring.fixed_gate)={vddh-0.795} v(xring.in_b0)=-2.16e-08 v(xring.in_b1)=2.92e-19
.nodeset v(xring.in_b2)=-2.12e-19 v(xring.in_b3)=1.28e-18 v(xring.in_b4)=7.81e-19 v(xring.ip_b0)=-1.37e-08 v(xring.ip_b1)=-6.85e-19 v(xring.ip_b2)=7.73e-19
.nodeset v(xring.ip_b3)=1.16e-18 v(xring.ip_b4)=1.39e-19 v(xring.latch_i)={vddh-1.1} v(xring.latch_q)={vddh-1.1} v(xring.level)={vddh-0.282} v(xring.li_b)=0.0209
.nodeset v(xring.li_s)=0.473 v(xring.lq_b)=0.0209 v(xring.lq_s)=0.473 v(xring.net_0_5_28_02)=0 v(xring.net_0_5_n38_1)=0 v(xring.net_30_61_19_75)=0
.nodeset v(xring.net_30_61_n27_25)=0 v(xring.net_50_23_19_75)=0 v(xring.net_50_23_n20_25)=0 v(xring.net_n47_81_20_45)=0 v(xring.net_n47_81_n27_35)=0 v(xring.net_n49_01_34_45)=0
.nodeset v(xring.net_n49_01_n33_85)=0 v(xring.net_n50_96_20_45)=0 v(xring.net_n50_96_n23_35)=0 v(xring.net_n54_11_20_45)=0 v(xring.net_n54_11_n23_35)=0 v(xring.net_n60_43_20_45)=0
.nodeset v(xring.net_n60_43_n19_85)=0 v(xring.net_n69_83_34_45)=0 v(xring.net_n69_83_n33_85)=0 v(xring.net_n82_62_n101_15)=0 v(xring.net_n84_42_n101_15)=0 v(xring.net_n84_42_n101_58)={vddh-0.795}
.nodeset v(xring.net_n86_22_n101_15)=0 v(xring.net_n86_22_n78_15)={vddh-0.795} v(xring.net_n88_02_n101_15)=0 v(xring.net_n88_02_n101_58)={vddh-0.795} v(xring.net_n89_82_n101_15)=0 v(xring.net_n89_82_n78_15)={vddh-0.795}
.nodeset v(xring.net_n8_5_28_02)=0 v(xring.net_n8_5_n38_1)=0 v(xring.net_n91_62_n101_15)=0 v(xring.net_n91_62_n101_58)={vddh-0.795} v(xring.net_n93_42_n101_15)=0 v(xring.net_n93_42_n78_15)={vddh-0.795}
.nodeset v(xring.net_n95_22_n101_15)=0 v(xring.net_n95_22_n101_58)={vddh-0.795} v(xring.qn_b0)=-2.35e-08 v(xring.qn_b1)=3.96e-19 v(xring.qn_b2)=1.18e-18 v(xring.qn_b3)=-1.11e-18
.nodeset v(xring.qn_b4)=-1.05e-18 v(xring.qp_b0)=-5.4e-08 v(xring.qp_b1)=-6.91e-19 v(xring.qp_b2)=1.03e-18 v(xring.qp_b3)=-7.14e-19 v(xring.qp_b4)=-1.15e-18
.nodeset v(xring.ref_b)=0.0217 v(xring.ref_s)=0.476 v(xring.sel0)=2.8e-10 v(xring.sel1)={vddh} v(xring.sel2)={vddh} v(xring.sel3)=2.8e-10
.nodeset v(xring.sel4)=2.8e-10 v(xring.steer_g)=0.865 v(xring.steer_i)=0.724 v(xring.steer_q)=0.724 v(xring.tail_i)={vddh-1.07} v(xring.tail_q)={vddh-1.07}
.nodeset v(xring.ti_b)=0.0211 v(xring.ti_s)=0.474 v(xring.tq_b)=0.0211 v(xring.tq_s)=0.474 v(xvtoi.drain_a)=0.887 v(xvtoi.drain_b)=0.878
.nodeset v(xvtoi.enb)=3.1e-10 v(xvtoi.pbias)=1.25 v(xvtoi.source_a)={vddh-1.04} v(xvtoi.source_b)={vddh-1.04} v(xvtoi.vref)=0.612 v(xvtoi.vref_raw)=0.612
.endif

* gmin stepping fails on this deck at every corner, so it is skipped
.options method=trap gminsteps=0

.control
save v(ck0) v(ck90) v(ck180) v(ck270) v(vdd) v(i_p) v(i_n) v(q_p) v(q_n)
* an 8 ps step: at 10 ps the mismatch sample of seed 9 stopped on its time step at 44.4 ns
* in a buffer's pair; at 8 ps every seed runs and the typical ring moves by -0.04%
tran 8p 60n 0 8p
rusage all

* rising and falling edges at half the ck supply, from 40 ns on, when the
* buffers' ac coupling has settled
let settle = 40n
let cycles = 16
let half = mean(v(vdd)) / 2

* period of ck0 over the cycles
let stop = cycles + 1
meas tran first when v(ck0)=$&half rise=1 td=$&settle > /dev/null
meas tran last when v(ck0)=$&half rise=$&stop td=$&settle > /dev/null
let period = (last - first) / cycles
let frequency_ghz = 1e-9 / period

* from each rising edge of ck0, the next rising edge of ck90, then of ck180, ck270
* and ck0 again, so that outputs out of order show as 270 degree spacings
let gap1 = 0
let gap2 = 0
let gap3 = 0
let gap4 = 0
let edge0 = first
let count = 0
while count < cycles
  meas tran edge90 when v(ck90)=$&half rise=1 td=$&edge0 > /dev/null
  meas tran edge180 when v(ck180)=$&half rise=1 td=$&edge90 > /dev/null
  meas tran edge270 when v(ck270)=$&half rise=1 td=$&edge180 > /dev/null
  meas tran next0 when v(ck0)=$&half rise=1 td=$&edge270 > /dev/null
  let gap1 = gap1 + edge90 - edge0
  let gap2 = gap2 + edge180 - edge90
  let gap3 = gap3 + edge270 - edge180
  let gap4 = gap4 + next0 - edge270
  let midway = edge0 + period / 2
  meas tran edge0 when v(ck0)=$&half rise=1 td=$&midway > /dev/null
  let count = count + 1
end
let spacing_ck0_ck90_deg = 360 * gap1 / (cycles * period)
let spacing_ck90_ck180_deg = 360 * gap2 / (cycles * period)
let spacing_ck180_ck270_deg = 360 * gap3 / (cycles * period)
let spacing_ck270_ck0_deg = 360 * gap4 / (cycles * period)
let quadrature_error_deg = abs(spacing_ck0_ck90_deg - 90)
foreach spacing spacing_ck90_ck180_deg spacing_ck180_ck270_deg spacing_ck270_ck0_deg
  let deviation = abs($spacing - 90)
  if deviation > quadrature_error_deg
    let quadrature_error_deg = deviation
  end
end
print frequency_ghz
print spacing_ck0_ck90_deg spacing_ck90_ck180_deg spacing_ck180_ck270_deg spacing_ck270_ck0_deg
print quadrature_error_deg

* the ring's own lag from i to q, from the zero crossings of the differential outputs
let in_phase = v(i_p) - v(i_n)
let quadrature = v(q_p) - v(q_n)
let lag = 0
meas tran crossing when in_phase=0 rise=1 td=$&settle > /dev/null
let count = 0
while count < cycles
  meas tran crossing_q when quadrature=0 rise=1 td=$&crossing > /dev/null
  let lag = lag + crossing_q - crossing
  let midway = crossing + period / 2
  meas tran crossing when in_phase=0 rise=1 td=$&midway > /dev/null
  let count = count + 1
end
let ring_lag_deg = 360 * lag / (cycles * period)
print ring_lag_deg

* the ring's own four spacings, from each rising zero crossing of i to the next rising one
* of q, then of -i, -q and i again, so that a duty error of either stage shows as well
let ring_gap1 = 0
let ring_gap2 = 0
let ring_gap3 = 0
let ring_gap4 = 0
meas tran crossing when in_phase=0 rise=1 td=$&settle > /dev/null
let count = 0
while count < cycles
  meas tran crossing_q when quadrature=0 rise=1 td=$&crossing > /dev/null
  meas tran crossing_ib when in_phase=0 fall=1 td=$&crossing_q > /dev/null
  meas tran crossing_qb when quadrature=0 fall=1 td=$&crossing_ib > /dev/null
  meas tran crossing_next when in_phase=0 rise=1 td=$&crossing_qb > /dev/null
  let ring_gap1 = ring_gap1 + crossing_q - crossing
  let ring_gap2 = ring_gap2 + crossing_ib - crossing_q
  let ring_gap3 = ring_gap3 + crossing_qb - crossing_ib
  let ring_gap4 = ring_gap4 + crossing_next - crossing_qb
  let midway = crossing + period / 2
  meas tran crossing when in_phase=0 rise=1 td=$&midway > /dev/null
  let count = count + 1
end
let ring_spacing_error_deg = 0
foreach gap ring_gap1 ring_gap2 ring_gap3 ring_gap4
  let deviation = abs(360 * $gap / (cycles * period) - 90)
  if deviation > ring_spacing_error_deg
    let ring_spacing_error_deg = deviation
  end
end
print ring_spacing_error_deg

* delay of each buffer from the rising zero crossing of its own differential input,
* in the order ck0, ck90, ck180, ck270
let input_ck0 = in_phase
let input_ck90 = quadrature
let input_ck180 = -in_phase
let input_ck270 = -quadrature
foreach output ck0 ck90 ck180 ck270
  let total = 0
  meas tran crossing when input_$output=0 rise=1 td=$&settle > /dev/null
  let count = 0
  while count < cycles
    meas tran edge when v($output)=$&half rise=1 td=$&crossing > /dev/null
    let total = total + edge - crossing
    let midway = crossing + period / 2
    meas tran crossing when input_$output=0 rise=1 td=$&midway > /dev/null
    let count = count + 1
  end
  let buffer_delay_ps = 1e12 * total / cycles
  print buffer_delay_ps
end

* duty of ck0, ck90, ck180 and ck270 in turn, all under one name
foreach output ck0 ck90 ck180 ck270
  meas tran rising when v($output)=$&half rise=1 td=$&settle > /dev/null
  let begin = rising
  let high = 0
  let count = 0
  while count < cycles
    meas tran falling when v($output)=$&half fall=1 td=$&rising > /dev/null
    let high = high + falling - rising
    meas tran rising when v($output)=$&half rise=1 td=$&falling > /dev/null
    let count = count + 1
  end
  let duty_pct = 100 * high / (rising - begin)
  print duty_pct
end
.endc
