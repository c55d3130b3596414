* 50 MHz fundamental crystal on its board, with pads and esd
* needs the bondpad library and the esd subcircuits, both loaded by the corner header

* ESR at most 50 ohm, CL near 6 pF and shunt capacitance at most 2 pF are the limits
* of the crystal that the oscillator must accept. The data sheet "2.0 x 1.6 mm size MHz
* range crystal unit FA-128" (Epson, features list) allows 60 ohm from 26 to 54 MHz, so
* the 50 ohm part is a selected one. Neither source gives motional capacitance, so
* cs = 3 fF is assumed, the top of the 1.3 to 3 fF that the crystal characteristics
* table of the "Main Crystal Oscillator" section of Microchip microcontroller data sheets
* asks of 20 to 30 MHz crystals. The largest cs gives the largest motional current.
.param xtal_f=50e6
.param xtal_cl=6p
.param xtal_rs=30
.param xtal_cp=1.5p
.param xtal_cs=3f
.param xtal_ls={1/((2*3.14159265359*xtal_f/(1+xtal_cs/(2*(xtal_cp+xtal_cl))))**2*xtal_cs)}

* initial state of the motional branch
* The motional branch can't take a .ic without uic, because every node of it is tied
* to a pin through ls or rs at dc and cs holds near 2 kV at full swing. The step of
* vstart at t = 0 leaves cs charged by xtal_vcs0 against its dc state, and reads the
* motional current afterwards. istart circulates xtal_is0 through lm at dc and lets go
* of it at t = 0, so lm starts with that current; the two together set the phase of
* the oscillation. The whole-loop bench sets xtal_rise to 20 ps because a 1 ps step of
* kilovolts stalls its first time points there; the motional current that the step
* starts, V t / 2 Ls, stays under 1% of the peak.
.param xtal_vcs0=0
.param xtal_is0=0
.param xtal_rise=1p

.subckt crystal_motional a b
vstart a m1 pwl(0 {-xtal_vcs0} {xtal_rise} 0)
istart m1 m2 pwl(0 {xtal_is0} {xtal_rise} 0)
lm m1 m2 {xtal_ls}
cm m2 m3 {xtal_cs}
rm m3 b {xtal_rs}
.ends crystal_motional

* package, board and pad of each pin
* pad 0.15 pF, package and trace 1.0 pF to ground, 1.0 pF pin to pin (c0 = cp + 1 pF).
* The bond wire is left out. Its resonance with the pad sits near 13 GHz, where it
* only makes the transient stiff.
.subckt crystal_board xin xout vddh vss
cshunt xin xout {xtal_cp}
xstray xin xout cparasitic c=1.0p
xtrace_a xin vss cparasitic c=1.0p
xtrace_b xout vss cparasitic c=1.0p
xpad_a xin bondpad
xpad_b xout bondpad
xcpad_a xin vss cparasitic c=0.15p
xcpad_b xout vss cparasitic c=0.15p
xesd_ah vddh xin vss diodevdd_2kv
xesd_al vddh xin vss diodevss_2kv
xesd_bh vddh xout vss diodevdd_2kv
xesd_bl vddh xout vss diodevss_2kv
.ends crystal_board

.subckt crystal xin xout vddh vss
xmotional xin xout crystal_motional
xboard xin xout vddh vss crystal_board
.ends crystal
