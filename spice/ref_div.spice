* Reference divider

.subckt ref_div clk k0 k1 k2 k3 k4 out clk4 vdd vss

* buffer input clock
Xc0 clk clkb vdd vss ref_div_inv
Xc1 clkb ck vdd vss ref_div_clock

* hold count state
* Each flop holds its bit on the dynamic node as c, and takes the inverted next state.
X0 ck d0 c0 vdd vss ref_div_tspc
X1 ck d1 c1 vdd vss ref_div_tspc
X2 ck d2 c2 vdd vss ref_div_tspc
X3 ck d3 c3 vdd vss ref_div_tspc
X4 ck d4 c4 vdd vss ref_div_tspc
Xn0 c0 nc0 vdd vss ref_div_inv
Xn1 c1 nc1 vdd vss ref_div_inv
Xn2 c2 nc2 vdd vss ref_div_inv
Xn3 c3 nc3 vdd vss ref_div_inv
Xn4 c4 nc4 vdd vss ref_div_inv
Xs0 nc0 s0 vdd vss ref_div_inv
Xs1 nc1 s1 vdd vss ref_div_inv
Xs2 nc2 s2 vdd vss ref_div_inv
Xs3 nc3 s3 vdd vss ref_div_inv
Xs4 nc4 s4 vdd vss ref_div_inv

* form borrows
Xo01 nc0 nc1 o01 vdd vss ref_div_nand
Xo23 nc2 nc3 o23 vdd vss ref_div_nand
Xb2 s0 s1 b2 vdd vss ref_div_nor
Xb3 o01 s2 b3 vdd vss ref_div_nor
Xb4 o01 o23 b4 vdd vss ref_div_nor
Xnb2 b2 nb2 vdd vss ref_div_inv
Xnb3 b3 nb3 vdd vss ref_div_inv
Xnb4 b4 nb4 vdd vss ref_div_inv

* decrement
Xt1 s1 nc0 nc1 s0 t1 vdd vss ref_div_aoi
Xt2 s2 b2 nc2 nb2 t2 vdd vss ref_div_aoi
Xt3 s3 b3 nc3 nb3 t3 vdd vss ref_div_aoi
Xt4 s4 b4 nc4 nb4 t4 vdd vss ref_div_aoi

* detect count of one
Xz1 s1 s4 z1 vdd vss ref_div_nor
Xz2 nc0 o23 z2 vdd vss ref_div_nor
Xtc z1 z2 tcb vdd vss ref_div_nand
Xtci tcb tc vdd vss ref_div_inv

* reload k or step down
Xd0 tc k0 tcb nc0 d0 vdd vss ref_div_aoi
Xd1 tc k1 tcb t1 d1 vdd vss ref_div_aoi
Xd2 tc k2 tcb t2 d2 vdd vss ref_div_aoi
Xd3 tc k3 tcb t3 d3 vdd vss ref_div_aoi
Xd4 tc k4 tcb t4 d4 vdd vss ref_div_aoi

* retime terminal count
* Take out from the dynamic node in the polarity that is never high two cycles running, because only then does the TSPC glitch on that node not occur.
Xr ck tcb pulse vdd vss ref_div_tspc
Xr0 pulse pulseb vdd vss ref_div_inv
Xr1 pulseb out vdd vss ref_div_drive

* divide by four
Xq0 ck h0 h0 vdd vss ref_div_tspc
Xq0i h0 g0 vdd vss ref_div_inv
Xq1 g0 h1 h1 vdd vss ref_div_tspc
Xq1i h1 g1 vdd vss ref_div_inv
Xq1o g1 clk4 vdd vss ref_div_drive

.ends ref_div

* TSPC flip-flop, q is the inverse of d after the rising edge
.subckt ref_div_tspc clk d q vdd vss
Xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ series pair, 2x n
Xp2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn2 b a n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ fast discharge of b keeps the q glitch short
Xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xn4 q clk n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xn5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends ref_div_tspc

* Clock driver for six flops
.subckt ref_div_clock a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ about 25 fF of clock gates
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends ref_div_clock

* Output driver
.subckt ref_div_drive a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PFD or logic input and wire
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ref_div_drive

* Inverter
.subckt ref_div_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ref_div_inv

* Two-input NAND
.subckt ref_div_nand a b y vdd vss
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ref_div_nand

* Two-input NOR
.subckt ref_div_nor a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends ref_div_nor

* AND-OR-invert, y = not (a and b or c and d)
.subckt ref_div_aoi a b c d y vdd vss
Xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnc y c n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnd n2 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpc y c p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpd y d p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends ref_div_aoi
