ripple: ck0 edge shift against the ring under vddh ripple, band 25 at 0.6 V

* supplies, with 20 mV peak of 50 MHz ripple on vddh, which feeds the ring,
* its bias and the ck buffers
.param ripple=20m
vh vddh 0 sin({vddh} {ripple} 50meg)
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
.nodeset v(xdiv1.bias)=0.964 v(xdiv1.ck_n)={vddh-1.02} v(xdiv1.ck_p)={vddh-1.02} v(xdiv1.cm)=0.674 v(xdiv1.cs)=0.674 v(xdiv1.ed)=0.196
.nodeset v(xdiv1.em)=0.194 v(xdiv1.en_b)=3.8e-10 v(xdiv1.es)=0.194 v(xdiv1.esn)=0.194 v(xdiv1.esp)=0.194 v(xdiv1.hm)={vddh-0.951}
.nodeset v(xdiv1.hs)={vddh-0.951} v(xdiv1.m_n)={vddh-0.169} v(xdiv1.m_p)={vddh-0.169} v(xdiv1.sn)={vddh-1.22} v(xdiv1.sp)={vddh-1.22} v(xdiv1.tm)={vddh-0.951}
.nodeset v(xdiv1.ts)={vddh-0.951}
.nodeset v(xdiv2.bias)=0.964 v(xdiv2.ck_n)={vddh-0.96} v(xdiv2.ck_p)={vddh-0.96} v(xdiv2.cm)=0.738 v(xdiv2.cs)=0.738 v(xdiv2.ed)=0.196
.nodeset v(xdiv2.em)=0.194 v(xdiv2.en_b)=3.8e-10 v(xdiv2.es)=0.194 v(xdiv2.esn)=0.194 v(xdiv2.esp)=0.194 v(xdiv2.hm)={vddh-0.951}
.nodeset v(xdiv2.hs)={vddh-0.951} v(xdiv2.m_n)={vddh-0.169} v(xdiv2.m_p)={vddh-0.169} v(xdiv2.sn)={vddh-1.15} v(xdiv2.sp)={vddh-1.15} v(xdiv2.tm)={vddh-0.951}
.nodeset v(xdiv2.ts)={vddh-0.951}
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
save v(i_p) v(i_n) v(ck0) v(vdd) v(vddh)

* delay from each rising zero crossing of i_p - i_n to the next rising edge of ck0,
* over two ripple periods from 40 ns on, with the ripple and then without; a delay
* over one ring period is a cycle in which ck0 did not rise
let settle = 40n
let window = 40n
let shifts = vector(2)
let delays = vector(2)
let peaks = vector(2)
let misses = vector(2)
let run = 0
foreach level 20m 0
  alterparam ripple=$level
  reset
  tran 10p 84n 0 10p
  rusage all

  let half = mean(v(vdd)) / 2
  let ring = v(i_p) - v(i_n)
  let last = settle + window
  meas tran ring_period trig ring val=0 rise=1 td=$&settle targ ring val=0 rise=2 td=$&settle > /dev/null
  meas tran crossing when ring=0 rise=1 td=$&settle > /dev/null
  let earliest = 1
  let latest = -1
  let total = 0
  let count = 0
  let missed = 0
  while crossing < last
    meas tran edge when v(ck0)=$&half rise=1 td=$&crossing > /dev/null
    let delay = edge - crossing
    if delay < earliest
      let earliest = delay
    end
    if delay > latest
      let latest = delay
    end
    if delay > ring_period
      let missed = missed + 1
    end
    let total = total + delay
    let count = count + 1
    let midway = crossing + ring_period / 2
    meas tran crossing when ring=0 rise=1 td=$&midway > /dev/null
  end
  meas tran supply_pp pp v(vddh) from=$&settle to=$&last > /dev/null

  let shifts[run] = latest - earliest
  let delays[run] = total / count
  let peaks[run] = supply_pp / 2
  let misses[run] = missed
  let run = run + 1
end

let ripple_mv = peaks[0] * 1e3
let edge_shift_ps = shifts[0] * 1e12
let ck_delay_ps = delays[0] * 1e12
let missing_edges = misses[0]
let edge_shift_no_ripple_ps = shifts[1] * 1e12
let ck_delay_no_ripple_ps = delays[1] * 1e12
let missing_edges_no_ripple = misses[1]
print ripple_mv
print edge_shift_ps ck_delay_ps missing_edges
print edge_shift_no_ripple_ps ck_delay_no_ripple_ps missing_edges_no_ripple
.endc
