* cmos_div

.subckt cmos_div clk sel1 sel0 rst out vdd vss

* clock phases shared by every flop
xm1 clkb clk vss vss sg13_lv_nmos w=1u l=0.13u  $ 6 flops of 4 pass gates per phase, near 20 fF
xm2 clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 2x n for equal edges
xm3 clkp clkb vss vss sg13_lv_nmos w=1u l=0.13u  $ same load as clkb
xm4 clkp clkb vdd vdd sg13_lv_pmos w=2u l=0.13u  $ 2x n for equal edges
xc1 clkb vss cparasitic c=4f  $ clock wire across the flops
xc2 clkp vss cparasitic c=4f  $ clock wire across the flops

* sel sampled every cycle, used by the counter only at the terminal count
xsel1 sel1 clkp clkb vss s1 s1b vdd vss cmos_div_dff
xsel0 sel0 clkp clkb vss s0 s0b vdd vss cmos_div_dff

* counter runs from 8 - modulus up to 7, then loads again
xq0 d0 clkp clkb rst q0 q0b vdd vss cmos_div_dff
xq1 d1 clkp clkb rst q1 q1b vdd vss cmos_div_dff
xq2 d2 clkp clkb rst q2 q2b vdd vss cmos_div_dff

* bit 0: d0 = q0b + q1 q2 s0b
xg1 q1 q2 s0b nd vdd vss cmos_div_nand3
xg2 q0 nd d0 vdd vss cmos_div_nand2

* bit 1: d1 = q1 q0b + q1b q0 + q0 q2 s1b
xg3 q1 q0b na vdd vss cmos_div_nand2
xg4 q1b q0 nb vdd vss cmos_div_nand2
xg5 q0 q2 s1b nc vdd vss cmos_div_nand3
xg6 na nb nc d1 vdd vss cmos_div_nand3

* bit 2: d2 = q2 xor q1 q0
xg7 q1 q0 ne vdd vss cmos_div_nand2
xg8 q2 ne nf vdd vss cmos_div_nand2
xg9 q2b q1 q0 ng vdd vss cmos_div_nand3
xg10 nf ng d2 vdd vss cmos_div_nand2
xm5 d2b d2 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ feeds the output flop only
xm6 d2b d2 vdd vdd sg13_lv_pmos w=0.45u l=0.13u  $ 1.5x n, rise and fall both within the setup margin

* output flop: out rises at the load edge and stays high while q2 is low
xout d2b clkp clkb rst out vdd vss cmos_div_dff_out
xc3 out vss cparasitic c=2f  $ route to the pfd

.ends cmos_div

* positive-edge master-slave flop, rst high clears q
.subckt cmos_div_dff d clkp clkb rst q qb vdd vss
xm1 d clkb m vss sg13_lv_nmos w=0.3u l=0.13u  $ master input, open while clk is low
xm2 d clkp m vdd sg13_lv_pmos w=0.3u l=0.13u
xm3 mb m vss vss sg13_lv_nmos w=0.3u l=0.13u
xm4 mb m vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xm5 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u  $ master keeper; rst forces m low while clk is high
xm6 mf rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xm7 mx rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm8 mf mb mx vdd sg13_lv_pmos w=0.3u l=0.13u
xm9 mf clkp m vss sg13_lv_nmos w=0.3u l=0.13u
xm10 mf clkb m vdd sg13_lv_pmos w=0.3u l=0.13u
xm11 mb clkp s vss sg13_lv_nmos w=0.3u l=0.13u  $ slave input, open while clk is high
xm12 mb clkb s vdd sg13_lv_pmos w=0.3u l=0.13u
xm13 q s vss vss sg13_lv_nmos w=0.3u l=0.13u  $ q = nor(s, rst)
xm14 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xm15 qx rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u  $ two in series, 2x
xm16 q s qx vdd sg13_lv_pmos w=0.6u l=0.13u
xm17 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xm18 qb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xm19 qb clkb s vss sg13_lv_nmos w=0.3u l=0.13u  $ slave keeper, closed while clk is low
xm20 qb clkp s vdd sg13_lv_pmos w=0.3u l=0.13u
.ends cmos_div_dff

* the same flop with a wider slave pass gate and out = not s, so the timed rising edge
* of out goes through one pass gate and one inverter after clkp
.subckt cmos_div_dff_out d clkp clkb rst out vdd vss
xm1 d clkb m vss sg13_lv_nmos w=0.3u l=0.13u
xm2 d clkp m vdd sg13_lv_pmos w=0.3u l=0.13u
xm3 mb m vss vss sg13_lv_nmos w=0.8u l=0.13u  $ drives the wider slave gate
xm4 mb m vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xm5 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u
xm6 mf rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xm7 mx rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm8 mf mb mx vdd sg13_lv_pmos w=0.3u l=0.13u
xm9 mf clkp m vss sg13_lv_nmos w=0.3u l=0.13u
xm10 mf clkb m vdd sg13_lv_pmos w=0.3u l=0.13u
xm11 mb clkp s vss sg13_lv_nmos w=0.8u l=0.13u  $ pulls s low for the timed edge
xm12 mb clkb s vdd sg13_lv_pmos w=0.3u l=0.13u
xm13 q s vss vss sg13_lv_nmos w=0.3u l=0.13u
xm14 q rst vss vss sg13_lv_nmos w=0.3u l=0.13u
xm15 qx rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xm16 q s qx vdd sg13_lv_pmos w=0.6u l=0.13u
xm17 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xm18 qb q vdd vdd sg13_lv_pmos w=0.45u l=0.13u
xm19 qb clkb s vss sg13_lv_nmos w=0.3u l=0.13u
xm20 qb clkp s vdd sg13_lv_pmos w=0.3u l=0.13u
xm21 out s vss vss sg13_lv_nmos w=0.8u l=0.13u  $ falling edge of out is not timed
xm22 out s vdd vdd sg13_lv_pmos w=3u l=0.13u  $ 20 fF and the pfd gate, the timed edge
.ends cmos_div_dff_out

.subckt cmos_div_nand2 a b y vdd vss
xm1 y a x vss sg13_lv_nmos w=0.45u l=0.13u  $ two in series, 1.5x
xm2 x b vss vss sg13_lv_nmos w=0.45u l=0.13u
xm3 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm4 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends cmos_div_nand2

.subckt cmos_div_nand3 a b c y vdd vss
xm1 y a x1 vss sg13_lv_nmos w=0.6u l=0.13u  $ three in series, 2x
xm2 x1 b x2 vss sg13_lv_nmos w=0.6u l=0.13u
xm3 x2 c vss vss sg13_lv_nmos w=0.6u l=0.13u
xm4 y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm5 y b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xm6 y c vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends cmos_div_nand3
