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

* starting guess for the operating point: the typical one rounded, with nodes near
* vddh written relative to it. Without it, source stepping fails at 125 C.
.nodeset v(ck0)=1.17 v(ck180)=1.17 v(ck270)=1.17 v(ck90)=1.17 v(d2_n)={vddh-0.169} v(d2_p)={vddh-0.169}
.nodeset v(d4_n)={vddh-0.169} v(d4_p)={vddh-0.169} v(div4_clk)=1.17 v(dummy_n)={vddh-0.169} v(dummy_p)={vddh-0.169}
.nodeset v(i_n)={vddh-0.233} v(i_p)={vddh-0.233} v(ib_buf0)=0.971 v(ib_buf1)=0.971 v(ib_buf2)=0.971 v(ib_buf3)=0.971
.nodeset v(ib_buf4)=0.971 v(ib_cp)=0.655 v(ib_div1)=0.967 v(ib_div2)=0.967 v(ib_div3)=0.967 v(ib_vco)=0.922
.nodeset v(q_n)={vddh-0.233} v(q_p)={vddh-0.233} v(tune_n)=1.19 v(tune_p)=1.22 v(vref)=0.603
.nodeset v(xbias.ctl)=0.918 v(xbias.ctlv)=0.876 v(xbias.dbg)=0.924 v(xbias.dra)=0.743 v(xbias.drb)=0.687 v(xbias.dvi)=0.925
.nodeset v(xbias.enb)=2.81e-10 v(xbias.gfn)=0.979 v(xbias.gfp)=0.18 v(xbias.na)=0.709 v(xbias.nb)=0.709 v(xbias.nbg)=1.03
.nodeset v(xbias.ncp)=0.915 v(xbias.ne)=0.654 v(xbias.ng)=0.923 v(xbias.ngs)=0.139 v(xbias.nq3)=0.723 v(xbias.nr1)=0.525
.nodeset v(xbias.nr2)=0.45 v(xbias.nr3)=0.375 v(xbias.nr4)=0.3 v(xbias.nr5)=0.225 v(xbias.nr6)=0.15 v(xbias.nr7)=0.075
.nodeset v(xbias.nsv)=0.102 v(xbias.nt1)=0.6 v(xbias.nt2)=0.608 v(xbias.nx)=0.6 v(xbias.pcp)=0.711 v(xbias.pg)={vddh-1.07}
.nodeset v(xbias.pgm)={vddh-1.07} v(xbias.pgv)={vddh-1.07} v(xbias.prd)=0.971 v(xbias.sbg)={vddh-1.1} v(xbias.sbg_up)=0.00526 v(xbias.sgm_up)=0.00757
.nodeset v(xbias.srp)={vddh-1.16} v(xbias.svi)={vddh-1.21} v(xbias.vmid)=0.597 v(xbias.vrep)=0.603 v(xbias.xrk)=0.0748 v(xbias.xrl)=0.0784
.nodeset v(xck0.ap)=0.597 v(xck0.bp)=0.597 v(xck0.cp)=0.846 v(xck0.dp)=0.001 v(xck0.bias)=0.97 v(xck0.ed)=0.2
.nodeset v(xck0.en_lb)=3.81e-10 v(xck0.esn)=0.195 v(xck0.esp)=0.195 v(xck0.fn)={vddh-1.01} v(xck0.fp)={vddh-1.01}
.nodeset v(xck0.sn)={vddh-1.19} v(xck0.sp)={vddh-1.19} v(xck0.ln)={vddh-0.206} v(xck0.lp)={vddh-0.206}
.nodeset v(xck0.tn)={vddh-1.77} v(xck0.tp)={vddh-1.77} v(xck0.tail)=0.062
.nodeset v(xck180.ap)=0.597 v(xck180.bp)=0.597 v(xck180.cp)=0.846 v(xck180.dp)=0.001 v(xck180.bias)=0.97 v(xck180.ed)=0.2
.nodeset v(xck180.en_lb)=3.81e-10 v(xck180.esn)=0.195 v(xck180.esp)=0.195 v(xck180.fn)={vddh-1.01} v(xck180.fp)={vddh-1.01}
.nodeset v(xck180.sn)={vddh-1.19} v(xck180.sp)={vddh-1.19} v(xck180.ln)={vddh-0.206} v(xck180.lp)={vddh-0.206}
.nodeset v(xck180.tn)={vddh-1.77} v(xck180.tp)={vddh-1.77} v(xck180.tail)=0.062
.nodeset v(xck270.ap)=0.597 v(xck270.bp)=0.597 v(xck270.cp)=0.846 v(xck270.dp)=0.001 v(xck270.bias)=0.97 v(xck270.ed)=0.2
.nodeset v(xck270.en_lb)=3.81e-10 v(xck270.esn)=0.195 v(xck270.esp)=0.195 v(xck270.fn)={vddh-1.01} v(xck270.fp)={vddh-1.01}
.nodeset v(xck270.sn)={vddh-1.19} v(xck270.sp)={vddh-1.19} v(xck270.ln)={vddh-0.206} v(xck270.lp)={vddh-0.206}
.nodeset v(xck270.tn)={vddh-1.77} v(xck270.tp)={vddh-1.77} v(xck270.tail)=0.062
.nodeset v(xck90.ap)=0.597 v(xck90.bp)=0.597 v(xck90.cp)=0.846 v(xck90.dp)=0.001 v(xck90.bias)=0.97 v(xck90.ed)=0.2
.nodeset v(xck90.en_lb)=3.81e-10 v(xck90.esn)=0.195 v(xck90.esp)=0.195 v(xck90.fn)={vddh-1.01} v(xck90.fp)={vddh-1.01}
.nodeset v(xck90.sn)={vddh-1.19} v(xck90.sp)={vddh-1.19} v(xck90.ln)={vddh-0.206} v(xck90.lp)={vddh-0.206}
.nodeset v(xck90.tn)={vddh-1.77} v(xck90.tp)={vddh-1.77} v(xck90.tail)=0.062
.nodeset v(xdiv1.bias)=0.964 v(xdiv1.ck_n)={vddh-1.02} v(xdiv1.ck_p)={vddh-1.02} v(xdiv1.cm)=0.674 v(xdiv1.cs)=0.674 v(xdiv1.ed)=0.196
.nodeset v(xdiv1.em)=0.194 v(xdiv1.en_b)=3.8e-10 v(xdiv1.es)=0.194 v(xdiv1.esn)=0.194 v(xdiv1.esp)=0.194 v(xdiv1.hm)={vddh-0.951}
.nodeset v(xdiv1.hs)={vddh-0.951} v(xdiv1.m_n)={vddh-0.169} v(xdiv1.m_p)={vddh-0.169} v(xdiv1.sn)={vddh-1.22} v(xdiv1.sp)={vddh-1.22} v(xdiv1.tm)={vddh-0.951}
.nodeset v(xdiv1.ts)={vddh-0.951}
.nodeset v(xdiv2.bias)=0.964 v(xdiv2.ck_n)={vddh-0.96} v(xdiv2.ck_p)={vddh-0.96} v(xdiv2.cm)=0.738 v(xdiv2.cs)=0.738 v(xdiv2.ed)=0.196
.nodeset v(xdiv2.em)=0.194 v(xdiv2.en_b)=3.8e-10 v(xdiv2.es)=0.194 v(xdiv2.esn)=0.194 v(xdiv2.esp)=0.194 v(xdiv2.hm)={vddh-0.951}
.nodeset v(xdiv2.hs)={vddh-0.951} v(xdiv2.m_n)={vddh-0.169} v(xdiv2.m_p)={vddh-0.169} v(xdiv2.sn)={vddh-1.15} v(xdiv2.sp)={vddh-1.15} v(xdiv2.tm)={vddh-0.951}
.nodeset v(xdiv2.ts)={vddh-0.951}
.nodeset v(xdiv4buf.ap)=0.597 v(xdiv4buf.bp)=0.597 v(xdiv4buf.cp)=0.846 v(xdiv4buf.dp)=0.001 v(xdiv4buf.bias)=0.97 v(xdiv4buf.ed)=0.2
.nodeset v(xdiv4buf.en_lb)=3.81e-10 v(xdiv4buf.esn)=0.195 v(xdiv4buf.esp)=0.195 v(xdiv4buf.fn)={vddh-0.945} v(xdiv4buf.fp)={vddh-0.945}
.nodeset v(xdiv4buf.sn)={vddh-1.12} v(xdiv4buf.sp)={vddh-1.12} v(xdiv4buf.ln)={vddh-0.206} v(xdiv4buf.lp)={vddh-0.206}
.nodeset v(xdiv4buf.tn)={vddh-1.71} v(xdiv4buf.tp)={vddh-1.71} v(xdiv4buf.tail)=0.062
.nodeset v(xdummy.bias)=0.964 v(xdummy.ck_n)={vddh-1.02} v(xdummy.ck_p)={vddh-1.02} v(xdummy.cm)=0.674 v(xdummy.cs)=0.674 v(xdummy.ed)=0.196
.nodeset v(xdummy.em)=0.194 v(xdummy.en_b)=3.8e-10 v(xdummy.es)=0.194 v(xdummy.esn)=0.194 v(xdummy.esp)=0.194 v(xdummy.hm)={vddh-0.951}
.nodeset v(xdummy.hs)={vddh-0.951} v(xdummy.m_n)={vddh-0.169} v(xdummy.m_p)={vddh-0.169} v(xdummy.sn)={vddh-1.22} v(xdummy.sp)={vddh-1.22} v(xdummy.tm)={vddh-0.951}
.nodeset v(xdummy.ts)={vddh-0.951}
.nodeset v(xring.in_b0)=0 v(xring.in_b1)=0 v(xring.in_b2)=0
.nodeset v(xring.in_b3)=0 v(xring.in_b4)=0 v(xring.ip_b0)=0 v(xring.ip_b1)=0 v(xring.ip_b2)=0 v(xring.ip_b3)=0
.nodeset v(xring.ip_b4)=0 v(xring.latch_i)={vddh-1.05} v(xring.latch_q)={vddh-1.05} v(xring.qn_b0)=0 v(xring.qn_b1)=0 v(xring.qn_b2)=0
.nodeset v(xring.qn_b3)=0 v(xring.qn_b4)=0 v(xring.qp_b0)=0 v(xring.qp_b1)=0 v(xring.qp_b2)=0 v(xring.qp_b3)=0
.nodeset v(xring.qp_b4)=0 v(xring.sel0)=3.1e-10 v(xring.sel1)={vddh-3e-10} v(xring.sel2)={vddh-3e-10} v(xring.sel3)=3.1e-10 v(xring.sel4)=3.1e-10
.nodeset v(xring.tail_i)={vddh-1.05} v(xring.tail_q)={vddh-1.05}
.nodeset v(xvtoi.drain_a)=0.798 v(xvtoi.drain_b)=0.794 v(xvtoi.enb)=3.1e-10 v(xvtoi.pbias)=1.25 v(xvtoi.source_a)={vddh-1.09} v(xvtoi.source_b)={vddh-1.08}
.nodeset v(xvtoi.vref)=0.612

* gmin stepping fails on this deck at every corner, so it is skipped
.options method=trap gminsteps=0

.control
save v(ck0) v(ck90) v(ck180) v(ck270) v(vdd) v(i_p) v(i_n) v(q_p) v(q_n)
tran 10p 60n 0 10p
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
