* behavioural stand-ins, used only to bring the loop up block by block
* never part of the IP; loop_whole.py --behavioural NAME,... swaps them in

.subckt xtal_osc xin xout en oe ref_loop ref_logic vddh vdd vss
vref ref_src vss pulse(0 {vdd} 3n 50p 50p 9.95n 20n)
rref ref_src ref_loop 100
rlog ref_src ref_logic 100
rx xin xout 1meg
.ends xtal_osc

.subckt bias en vref ib_cp ib_vco ib_tail ib_div1 ib_div2 ib_div3 ib_buf0 ib_buf1 ib_buf2 ib_buf3 ib_buf4 vddh vdd vss
vr vr0 vss 0.6
rr vr0 vref 200
icp vdd ib_cp 8u
ivco vddh ib_vco 50u
itail vddh ib_tail 50u
id1 vddh ib_div1 50u
id2 vddh ib_div2 50u
id3 vddh ib_div3 50u
ib0 vddh ib_buf0 50u
ib1 vddh ib_buf1 50u
ib2 vddh ib_buf2 50u
ib3 vddh ib_buf3 50u
ib4 vddh ib_buf4 50u
.ends bias

.subckt level_up in out out_b vdd vddh vss
bo out vss v = v(in) > 0.6 ? v(vddh) : 0
bob out_b vss v = v(in) > 0.6 ? 0 : v(vddh)
.ends level_up

.subckt pfd ref fb en hold up upb dn dnb vdd vss
aref [ref fb en hold] [dref dfb den dhold] pfd_adc
aup dhi dref dlo drst dup dupb pfd_ff
adn dhi dfb dlo drst ddn ddnb pfd_ff
aand [dup ddn] drst0 pfd_and
adly drst0 drst pfd_buf
ahi dhi pfd_one
alo dlo pfd_zero
aout [dup dupb ddn ddnb] [up upb dn dnb] pfd_dac
.model pfd_adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model pfd_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p ic=0)
.model pfd_and d_and(rise_delay=10p fall_delay=10p)
.model pfd_buf d_buffer(rise_delay=180p fall_delay=10p)
.model pfd_one d_pullup
.model pfd_zero d_pulldown
.model pfd_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends pfd

.subckt charge_pump up upb dn dnb trim2 trim1 trim0 ib vctrl vdd vss
rib ib vss 50k
bcp vss vctrl i = 56u*(v(up) > 0.6 ? 1 : 0) - 56u*(v(dn) > 0.6 ? 1 : 0)
.ends charge_pump

.subckt loop_filter vctrl preset vref vdd vss
r1 vctrl vcap 9k
c1 vcap vss 44p
c2 vctrl vss 1.5p
.ends loop_filter

* vtoi passes vctrl on; the ring integrates its phase from it
.subckt vtoi vctrl en ib tune_p tune_n vdd vddh vss
rib ib vss 10k
btp tune_p vss v = v(vctrl)
btn tune_n vss v = 0
.ends vtoi

.subckt ring_vco tune_p tune_n ib_tail band4 band3 band2 band1 band0 en i_p i_n q_p q_n vddh vss
.param f0=1.6e9 kappa=0.4
rtail ib_tail vss 10k
bf vss ph i = (time > 0 ? 1 : 0)*{f0}*(1 + {kappa}*(v(tune_p) - 0.6))
cph ph vss 1
rph ph vss 1e15
bip i_p vss v = v(vddh) - 0.2 + 0.15*sin(6.283185307179586*v(ph))
bin i_n vss v = v(vddh) - 0.2 - 0.15*sin(6.283185307179586*v(ph))
bqp q_p vss v = v(vddh) - 0.2 - 0.15*cos(6.283185307179586*v(ph))
bqn q_n vss v = v(vddh) - 0.2 + 0.15*cos(6.283185307179586*v(ph))
.ends ring_vco

.subckt cml_div2 in_p in_n ib en out_p out_n vddh vss
bd dd vss v = v(in_p) - v(in_n)
ain [dd] [din] div2_adc
adiv din dout div2_div
aout [dout] [out_p] div2_dac
bn out_n vss v = 2*v(vddh) - 0.4 - v(out_p)
rib ib vss 10k
.model div2_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=1p fall_delay=1p)
.model div2_div d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=10p fall_delay=10p)
.model div2_dac dac_bridge(out_low={2.5-0.4} out_high=2.5 t_rise=30p t_fall=30p)
.ends cml_div2

.subckt cml_to_cmos in_p in_n ib en out vddh vdd vss
bd dd vss v = v(in_p) - v(in_n)
ain [dd] [din] buf_adc
aout [din] [out] buf_dac
rib ib vss 10k
.model buf_adc adc_bridge(in_low=-0.01 in_high=0.01 rise_delay=30p fall_delay=30p)
.model buf_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends cml_to_cmos

.subckt cmos_div clk sel1 sel0 rst out vdd vss
.param modulus=8
ain [clk] [din] cdiv_adc
adiv din dout cdiv_div
aout [dout] [out] cdiv_dac
.model cdiv_adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model cdiv_div d_fdiv(div_factor={modulus} high_cycles={modulus/2} i_count=0 rise_delay=50p fall_delay=50p)
.model cdiv_dac dac_bridge(out_low=0 out_high=1.2 t_rise=30p t_fall=30p)
.ends cmos_div
