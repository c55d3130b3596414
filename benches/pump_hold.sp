pump hold: vctrl drift over 2 us after the reference stops, pump_off from the loss monitor

* modulus of the rate, 20 here and 32 in the second run
.param n=20

* pump_off rises on div4_clk edge n/2 + 2 after the last ref edge, where the logic raises
* ref_lost (the logic bench reads edges 12 and 18), since the ref toggle crosses a two-flop
* synchroniser first. In lock div4_clk runs at n/4 times fref.
.param last_ref=65n
.param div4_period={80n / n}
.param pump_off_at={last_ref + (n / 2 + 2) * div4_period}

* supplies
vd vdd 0 {vdd}

* ref's last rising edge is at 65 ns; fb_clk keeps running in phase with it
vref_clock ref_source 0 pwl(0 0 4.975n 0 5.025n {vdd} 14.975n {vdd} 15.025n 0
+ 24.975n 0 25.025n {vdd} 34.975n {vdd} 35.025n 0 44.975n 0 45.025n {vdd} 54.975n {vdd} 55.025n 0
+ 64.975n 0 65.025n {vdd} 74.975n {vdd} 75.025n 0)
rref ref_source ref_loop 100
vfb_clock fb_source 0 pulse(0 {vdd} 4.975n 50p 50p 9.95n 20n)
rfb fb_source fb_clk 100

* preset holds the filter at 0.6 V through the operating point and lets go as the pfd is enabled
vpreset preset_source 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
rpreset preset_source preset 100
vpfd_en pfd_en_source 0 pwl(0 0 2n 0 2.05n {vdd})
rpfd_en pfd_en_source pfd_en 100
vpump_off pump_off_source 0 pwl(0 0 {pump_off_at} 0 {pump_off_at + 50p} {vdd})
rpump_off pump_off_source pump_off 100
vvref vref 0 0.6

* trim 7, the largest pump current that a rate's trim register sets
vtrim2 trim2 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
iib vdd ib 8u

* phase detector, pump, filter
xpfd ref_loop fb_clk pfd_en pump_off up upb dn dnb vdd 0 pfd
xcp up upb dn dnb trim2 trim1 trim0 ib vctrl vdd 0 charge_pump
xlf vctrl preset vref vdd 0 loop_filter

* wire estimates of the top level
xw_ref ref_loop 0 cparasitic c=20f
xw_fb fb_clk 0 cparasitic c=20f
xw_up up 0 cparasitic c=5f
xw_dn dn 0 cparasitic c=5f
xw_vctrl vctrl 0 cparasitic c=30f

.options method=trap

.control
save v(vctrl) v(up) v(dn) v(pump_off)
tran 10p 2.07u 0 100p
rusage all
meas tran held_n20 find v(vctrl) at=65n
meas tran after_n20 find v(vctrl) at=2065n
meas tran late_n20 find v(vctrl) at=1065n
let drift_n20_mv = 1e3 * (after_n20 - held_n20)
let late_n20_mv = 1e3 * (after_n20 - late_n20)

alterparam n=32
reset
tran 10p 2.07u 0 100p
rusage all
meas tran held_n32 find v(vctrl) at=65n
meas tran after_n32 find v(vctrl) at=2065n
meas tran late_n32 find v(vctrl) at=1065n
let drift_n32_mv = 1e3 * (after_n32 - held_n32)
let late_n32_mv = 1e3 * (after_n32 - late_n32)

* either sign is a drift
let drift_n20_mv = tran1.drift_n20_mv
let late_n20_mv = tran1.late_n20_mv
let both = vector(2)
let both[0] = abs(drift_n20_mv)
let both[1] = abs(drift_n32_mv)
let drift_mv = vecmax(both)
print drift_mv drift_n20_mv drift_n32_mv late_n20_mv late_n32_mv
.endc
