* pfd

.subckt pfd ref fb en hold up upb dn dnb vdd vss

* edge flip-flops
xffup ref rst rstb qup vdd vss pfd_dff
xffdn fb rst rstb qdn vdd vss pfd_dff

* reset with delay
* rhigh into the reset gate sets 40% of the pulse, and its negative temperature
* coefficient offsets the gate delays, which grow 1.4x at slow and shrink 0.73x at fast
xboth qup qdn both vdd vss pfd_nand2
xrdelay both bothr vss rhigh w=0.5u l=2.2u  $ 6 kohm into 5 ff, 80 ps at typical
xgate bothr enable rst vdd vss pfd_nand2_rst  $ enable low holds reset
xrstb rst rstb vdd vss pfd_inv_mid

* enable, en and not hold
* hold comes from the div4_clk domain and must stop the pump with no ref edge, so it acts
* on the enable ahead of the reset gate and leaves the reset path's delay as it was
xenb en enb vdd vss pfd_inv
xhold enb hold enable vdd vss pfd_nor2_enable

* outputs with complements crossing near mid-supply
xoutup qup up upb vdd vss pfd_split
xoutdn qdn dn dnb vdd vss pfd_split
.ends pfd

.subckt pfd_nor2_enable a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u  $ series pair into the reset gate's 5 um of gate
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u  $ same as xpa, the stack sets the rising edge
xna y a vss vss sg13_lv_nmos w=1u l=0.13u  $ half the pmos, each pulls down alone
xnb y b vss vss sg13_lv_nmos w=1u l=0.13u  $ enable falls 35 ps after hold, typical
.ends pfd_nor2_enable

* rising-edge flip-flop with d tied high and asynchronous reset
.subckt pfd_dff clk rst rstb q vdd vss
xclkb clk clkb vdd vss pfd_inv
xload a clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u  $ master takes d = 1 while clk is low
xmaster a rstb ab vdd vss pfd_nand2
xmclear a rst vss vss sg13_lv_nmos w=0.5u l=0.13u  $ clears the master node, the keeper alone is too slow at slow
xmhold ab af vdd vss pfd_inv_weak
xmtn a clk af vss sg13_lv_nmos w=0.3u l=0.13u
xmtp a clkb af vdd sg13_lv_pmos w=0.3u l=0.13u
xstn ab clk s vss sg13_lv_nmos w=0.5u l=0.13u
xstp ab clkb s vdd sg13_lv_pmos w=0.5u l=0.13u
xslave s rst q vdd vss pfd_nor2
xsclear s rstb vdd vdd sg13_lv_pmos w=1u l=0.13u  $ sets the slave node so q stays low after reset with clk low
xshold q sf vdd vss pfd_inv_weak
xshn sf clkb s vss sg13_lv_nmos w=0.3u l=0.13u
xshp sf clk s vdd sg13_lv_pmos w=0.3u l=0.13u
.ends pfd_dff

* q to a true and complement pair, one inversion plus an always-on gate against two inversions
.subckt pfd_split q out outb vdd vss
xinv1 q qb vdd vss pfd_inv_mid
xinv2 qb out vdd vss pfd_inv_drive
xpass q qd vdd vss pfd_tgate
xinv3 qd outb vdd vss pfd_inv_drive
.ends pfd_split

.subckt pfd_tgate a y vdd vss
xn a vdd y vss sg13_lv_nmos w=1u l=0.13u  $ matches the first inverter delay
xp a vss y vdd sg13_lv_pmos w=2u l=0.13u
.ends pfd_tgate

.subckt pfd_inv a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends pfd_inv

.subckt pfd_inv_mid a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u  $ fanout 3 into the output driver
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends pfd_inv_mid

.subckt pfd_inv_weak a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u  $ keeper only
xn y a vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends pfd_inv_weak

.subckt pfd_inv_drive a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u  $ drives the pump switch gates, about 30 ff
xn y a vss vss sg13_lv_nmos w=2u l=0.13u
.ends pfd_inv_drive

.subckt pfd_nand2 a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u  $ small load on q, only the falling edge is timed
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u
xna y a mid vss sg13_lv_nmos w=2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=2u l=0.13u
.ends pfd_nand2

.subckt pfd_nand2_rst a b y vdd vss
xpa y a vdd vdd sg13_lv_pmos w=3u l=0.13u  $ reset fans out to both flip-flops
xpb y b vdd vdd sg13_lv_pmos w=3u l=0.13u
xna y a mid vss sg13_lv_nmos w=2u l=0.13u
xnb mid b vss vss sg13_lv_nmos w=2u l=0.13u
.ends pfd_nand2_rst

.subckt pfd_nor2 a b y vdd vss
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u  $ series pair, sets the rise of q
xpb y b mid vdd sg13_lv_pmos w=2u l=0.13u  $ same as xpa, the stack sets the rising edge
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u
xnb y b vss vss sg13_lv_nmos w=2u l=0.13u  $ reset input, fast clear
.ends pfd_nor2
