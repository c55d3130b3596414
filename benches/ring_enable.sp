ring enable: tail current at the first search window after pll_en rises, band 25 at 0.6 V

* supplies
vh vddh 0 {vddh}
vd vdd 0 {vdd}

* bias runs from reset; pll_en rises at 20 ns with a 50 ps edge through 100 ohm, and each
* enable reaches its 2.5 V blocks through level_up as at the top level
vbias_en bias_en_source 0 {vdd}
rbias_en bias_en_source bias_en_l 100
vpll pll_source 0 dc 0 pwl(0 0 20n 0 20.05n {vdd})
rpll pll_source pll_en_l 100
xlu_bias bias_en_l bias_en bias_en_b vdd vddh 0 level_up
xlu_pll pll_en_l en en_b vdd vddh 0 level_up
xw_en en 0 cparasitic c=30f

* preset holds the control voltage; static band levels through 1 kohm
vctl control_source 0 0.6
rctl control_source vctrl 1k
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

* starting guesses from the operating point with pll_en high, solved in stages at slow and
* -40 C by python3 benches/deck_start.py benches/ring_enable.sp slow -40 vpll={vdd}; without
* them ngspice finds neither operating point there
.nodeset v(band0)={vddh} v(band0_source)={vddh} v(band1)=0 v(band1_source)=0 v(band2)=0 v(band2_source)=0
.nodeset v(band3)={vddh} v(band3_source)={vddh} v(band4)={vddh} v(band4_source)={vddh} v(bias_en)={vddh} v(bias_en_b)=3.59e-12
.nodeset v(bias_en_l)=1.14 v(bias_en_source)=1.14 v(ck0)=1.14 v(ck180)=1.14 v(ck270)=1.14 v(ck90)=1.14
.nodeset v(control_source)=0.6 v(d2_n)={vddh-0.14} v(d2_p)={vddh-0.14} v(d4_n)={vddh-0.14} v(d4_p)={vddh-0.14} v(div4_clk)=1.14
.nodeset v(dummy_n)={vddh-0.14} v(dummy_p)={vddh-0.14} v(en)={vddh} v(en_b)=3.59e-12 v(i_n)={vddh-0.21} v(i_p)={vddh-0.21}
.nodeset v(ib_buf0)=1 v(ib_buf1)=1 v(ib_buf2)=1 v(ib_buf3)=1 v(ib_buf4)=1 v(ib_cp)=0.649
.nodeset v(ib_div1)=1 v(ib_div2)=1 v(ib_div3)=1 v(ib_tail)={vddh-0.834} v(ib_vco)=0.983 v(pll_en_l)=1.14
.nodeset v(pll_source)=1.14 v(q_n)={vddh-0.21} v(q_p)={vddh-0.21} v(tune_n)={vddh-1.07} v(tune_p)={vddh-1.07} v(vctrl)=0.6
.nodeset v(vref)=0.608 v(xbias.ctl)=0.944 v(xbias.ctlv)=0.959 v(xbias.dbg)=0.948 v(xbias.dra)=0.807 v(xbias.drb)=0.764
.nodeset v(xbias.dvi)=0.948 v(xbias.enb)=8.15e-12 v(xbias.gfn)=1.07 v(xbias.gfp)=0.108 v(xbias.na)=0.789 v(xbias.nb)=0.789
.nodeset v(xbias.nbg)=1.04 v(xbias.ncp)=0.98 v(xbias.ne)=0.747 v(xbias.ng)=0.956 v(xbias.ngs)=0.115 v(xbias.nq3)=0.8
.nodeset v(xbias.nr1)=0.529 v(xbias.nr2)=0.453 v(xbias.nr3)=0.378 v(xbias.nr4)=0.302 v(xbias.nr5)=0.227 v(xbias.nr6)=0.151
.nodeset v(xbias.nr7)=0.0755 v(xbias.nsv)=0.103 v(xbias.nt1)=0.604 v(xbias.nt2)=0.613 v(xbias.nx)=0.604 v(xbias.pcp)=0.593
.nodeset v(xbias.pg)={vddh-1.09} v(xbias.pgm)={vddh-1.1} v(xbias.pgv)=1.24 v(xbias.prd)=0.926 v(xbias.sbg)={vddh-0.79} v(xbias.sbg_up)=0.00538
.nodeset v(xbias.sgm_up)=0.00772 v(xbias.srp)={vddh-0.93} v(xbias.svi)={vddh-0.975} v(xbias.vmid)=0.607 v(xbias.vrep)=0.608 v(xbias.xrk)=0.0586
.nodeset v(xbias.xrl)=0.0651 v(xck0.ap)=0.566 v(xck0.bias)=1 v(xck0.bp)=0.566 v(xck0.cp)=0.717 v(xck0.dp)=0.000357
.nodeset v(xck0.ed)=0.165 v(xck0.en_lb)=1.9e-11 v(xck0.esn)=0.161 v(xck0.esp)=0.161 v(xck0.fn)={vddh-1.05} v(xck0.fp)={vddh-1.05}
.nodeset v(xck0.ln)={vddh-0.102} v(xck0.lp)={vddh-0.102} v(xck0.sn)=1.18 v(xck0.sp)=1.18 v(xck0.tail)=0.0232 v(xck0.tn)=0.502
.nodeset v(xck0.tp)=0.502 v(xck180.ap)=0.566 v(xck180.bias)=1 v(xck180.bp)=0.566 v(xck180.cp)=0.717 v(xck180.dp)=0.000357
.nodeset v(xck180.ed)=0.165 v(xck180.en_lb)=1.9e-11 v(xck180.esn)=0.161 v(xck180.esp)=0.161 v(xck180.fn)={vddh-1.05} v(xck180.fp)={vddh-1.05}
.nodeset v(xck180.ln)={vddh-0.102} v(xck180.lp)={vddh-0.102} v(xck180.sn)=1.18 v(xck180.sp)=1.18 v(xck180.tail)=0.0232 v(xck180.tn)=0.502
.nodeset v(xck180.tp)=0.502 v(xck270.ap)=0.566 v(xck270.bias)=1 v(xck270.bp)=0.566 v(xck270.cp)=0.717 v(xck270.dp)=0.000357
.nodeset v(xck270.ed)=0.165 v(xck270.en_lb)=1.9e-11 v(xck270.esn)=0.161 v(xck270.esp)=0.161 v(xck270.fn)={vddh-1.05} v(xck270.fp)={vddh-1.05}
.nodeset v(xck270.ln)={vddh-0.102} v(xck270.lp)={vddh-0.102} v(xck270.sn)=1.18 v(xck270.sp)=1.18 v(xck270.tail)=0.0232 v(xck270.tn)=0.502
.nodeset v(xck270.tp)=0.502 v(xck90.ap)=0.566 v(xck90.bias)=1 v(xck90.bp)=0.566 v(xck90.cp)=0.717 v(xck90.dp)=0.000357
.nodeset v(xck90.ed)=0.165 v(xck90.en_lb)=1.9e-11 v(xck90.esn)=0.161 v(xck90.esp)=0.161 v(xck90.fn)={vddh-1.05} v(xck90.fp)={vddh-1.05}
.nodeset v(xck90.ln)={vddh-0.102} v(xck90.lp)={vddh-0.102} v(xck90.sn)=1.18 v(xck90.sp)=1.18 v(xck90.tail)=0.0232 v(xck90.tn)=0.502
.nodeset v(xck90.tp)=0.502 v(xdiv1.bias)=0.998 v(xdiv1.ck_n)={vddh-1.06} v(xdiv1.ck_p)={vddh-1.06} v(xdiv1.cm)=0.447 v(xdiv1.cs)=0.447
.nodeset v(xdiv1.ed)=0.162 v(xdiv1.em)=0.16 v(xdiv1.en_b)=1.19e-11 v(xdiv1.es)=0.16 v(xdiv1.esn)=0.16 v(xdiv1.esp)=0.16
.nodeset v(xdiv1.hm)={vddh-0.987} v(xdiv1.hs)={vddh-0.987} v(xdiv1.m_n)={vddh-0.14} v(xdiv1.m_p)={vddh-0.14} v(xdiv1.sn)=1.15 v(xdiv1.sp)=1.15
.nodeset v(xdiv1.tm)={vddh-0.987} v(xdiv1.ts)={vddh-0.987} v(xdiv2.bias)=0.998 v(xdiv2.ck_n)={vddh-0.994} v(xdiv2.ck_p)={vddh-0.994} v(xdiv2.cm)=0.517
.nodeset v(xdiv2.cs)=0.517 v(xdiv2.ed)=0.162 v(xdiv2.em)=0.16 v(xdiv2.en_b)=1.19e-11 v(xdiv2.es)=0.16 v(xdiv2.esn)=0.16
.nodeset v(xdiv2.esp)=0.16 v(xdiv2.hm)={vddh-0.987} v(xdiv2.hs)={vddh-0.987} v(xdiv2.m_n)={vddh-0.14} v(xdiv2.m_p)={vddh-0.14} v(xdiv2.sn)=1.22
.nodeset v(xdiv2.sp)=1.22 v(xdiv2.tm)={vddh-0.987} v(xdiv2.ts)={vddh-0.987} v(xdiv4buf.ap)=0.566 v(xdiv4buf.bias)=1 v(xdiv4buf.bp)=0.566
.nodeset v(xdiv4buf.cp)=0.717 v(xdiv4buf.dp)=0.000357 v(xdiv4buf.ed)=0.165 v(xdiv4buf.en_lb)=1.9e-11 v(xdiv4buf.esn)=0.161 v(xdiv4buf.esp)=0.161
.nodeset v(xdiv4buf.fn)={vddh-0.983} v(xdiv4buf.fp)={vddh-0.983} v(xdiv4buf.ln)={vddh-0.116} v(xdiv4buf.lp)={vddh-0.116} v(xdiv4buf.sn)=1.25 v(xdiv4buf.sp)=1.25
.nodeset v(xdiv4buf.tail)=0.0263 v(xdiv4buf.tn)=0.57 v(xdiv4buf.tp)=0.57 v(xdummy.bias)=0.998 v(xdummy.ck_n)={vddh-1.06} v(xdummy.ck_p)={vddh-1.06}
.nodeset v(xdummy.cm)=0.447 v(xdummy.cs)=0.447 v(xdummy.ed)=0.162 v(xdummy.em)=0.16 v(xdummy.en_b)=1.19e-11 v(xdummy.es)=0.16
.nodeset v(xdummy.esn)=0.16 v(xdummy.esp)=0.16 v(xdummy.hm)={vddh-0.987} v(xdummy.hs)={vddh-0.987} v(xdummy.m_n)={vddh-0.14} v(xdummy.m_p)={vddh-0.14}
.nodeset v(xdummy.sn)=1.15 v(xdummy.sp)=1.15 v(xdummy.tm)={vddh-0.987} v(xdummy.ts)={vddh-0.987} v(xlu_bias.in_b)=1.51e-09 v(xlu_bias.q)={vddh}
.nodeset v(xlu_bias.q_b)=2.68e-12 v(xlu_pll.in_b)=1.51e-09 v(xlu_pll.q)={vddh} v(xlu_pll.q_b)=2.68e-12 v(xring.copy_b)=0.0128 v(xring.copy_d)=1.21
.nodeset v(xring.copy_o)={vddh-0.083} v(xring.copy_p)={vddh-0.0829} v(xring.copy_s)=0.36 v(xring.emitter_q3)={vddh-1.06} v(xring.emitter_q4)={vddh-1.06} v(xring.emitter_q7)={vddh-1.06}
.nodeset v(xring.emitter_q8)={vddh-1.06} v(xring.fixed_gate)={vddh-0.834} v(xring.in_b0)=0 v(xring.in_b1)=0 v(xring.in_b2)=0 v(xring.in_b3)=0
.nodeset v(xring.in_b4)=0 v(xring.ip_b0)=0 v(xring.ip_b1)=0 v(xring.ip_b2)=0 v(xring.ip_b3)=0 v(xring.ip_b4)=0
.nodeset v(xring.latch_i)={vddh-1.09} v(xring.latch_q)={vddh-1.09} v(xring.level)={vddh-0.215} v(xring.li_b)=0.0125 v(xring.li_s)=0.357 v(xring.lq_b)=0.0125
.nodeset v(xring.lq_s)=0.357 v(xring.qn_b0)=0 v(xring.qn_b1)=0 v(xring.qn_b2)=0 v(xring.qn_b3)=0 v(xring.qn_b4)=0
.nodeset v(xring.qp_b0)=0 v(xring.qp_b1)=0 v(xring.qp_b2)=0 v(xring.qp_b3)=0 v(xring.qp_b4)=0 v(xring.ref_b)=0.0129
.nodeset v(xring.ref_s)=0.362 v(xring.sel0)=7.34e-12 v(xring.sel1)={vddh} v(xring.sel2)={vddh} v(xring.sel3)=7.34e-12 v(xring.sel4)=7.34e-12
.nodeset v(xring.steer_g)=0.9 v(xring.steer_i)=0.466 v(xring.steer_q)=0.466 v(xring.tail_i)={vddh-1.06} v(xring.tail_q)={vddh-1.06} v(xring.ti_b)=0.0125
.nodeset v(xring.ti_s)=0.358 v(xring.tq_b)=0.0125 v(xring.tq_s)=0.358 v(xvtoi.drain_a)=1.02 v(xvtoi.drain_b)=1.01 v(xvtoi.enb)=7.34e-12
.nodeset v(xvtoi.pbias)=1.09 v(xvtoi.source_a)={vddh-0.825} v(xvtoi.source_b)={vddh-0.82} v(xvtoi.vref)=0.611 v(xvtoi.vref_raw)=0.611

.options method=trap

.control
* the transient starts from the operating point with pll_en low, where the tail gate
* filter holds its settled charge
save v(xring.ti_s) v(xring.ti_b) v(xring.tq_s) v(xring.tq_b) v(xring.li_s) v(xring.li_b) v(xring.lq_s) v(xring.lq_b) v(xring.fixed_gate) v(i_p) v(i_n) v(vdd)
tran 10p 200n 0 10p
rusage all

* each tail's fixed current is its degeneration voltage over a fixed resistor, so their
* sum, with the steering tails that copy the same gate, moves with the tail current
let degeneration = v(xring.ti_s) - v(xring.ti_b) + v(xring.tq_s) - v(xring.tq_b) + v(xring.li_s) - v(xring.li_b) + v(xring.lq_s) - v(xring.lq_b)
meas tran window_open find degeneration at=180n
meas tran gate_at_window find v(xring.fixed_gate) at=180n
meas tran gate_before find v(xring.fixed_gate) at=19n

let high = v(vdd)[0]
let gate_step_mv = 1e3 * (gate_at_window - gate_before)
let opened = window_open

* the settled tail current, from the operating point with pll_en high
alter vpll dc=$&high
op
let settled = v(xring.ti_s) - v(xring.ti_b) + v(xring.tq_s) - v(xring.tq_b) + v(xring.li_s) - v(xring.li_b) + v(xring.lq_s) - v(xring.lq_b)
let tail_error_pct = 100 * abs(tran1.opened - settled) / settled
let gate_step_mv = tran1.gate_step_mv
let degeneration_v = settled / 4
print tail_error_pct gate_step_mv degeneration_v
.endc
