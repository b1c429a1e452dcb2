* Feedback divider

.subckt fb_div clk m0 m1 fb8 out vdd vss

* buffer ring clock
Xc0 clk clkb vdd vss fb_div_inv
Xc1 clkb ck vdd vss fb_div_inv

* divide by eight
* Each stage toggles by feeding its dynamic node back to its input, so its q never has to hold high and cannot glitch.
X1 ck h1 h1 vdd vss fb_div_tspc
Xi1 h1 g1 vdd vss fb_div_inv
X2 g1 h2 h2 vdd vss fb_div_tspc
Xi2 h2 g2 vdd vss fb_div_inv
X3 g2 h3 h3 vdd vss fb_div_tspc
Xi3 h3 g3 vdd vss fb_div_inv
Xi4 g3 e8 vdd vss fb_div_inv
* The counter's clock stops at m = 1. Left running, its state loaded the output path differently on
* alternate edges, and the delay alternated by 10 ps.
Xi5 e8 nsel1 f8 vdd vss fb_div_nand
Xo8 g3 fb8 vdd vss fb_div_drive

* count modulo m
* State q0 q1 runs 00, 10, 01 for m = 3 and toggles q0 for m = 2, and every stray state returns within two cycles.
Xa f8 da q0 vdd vss fb_div_tspc
Xb f8 db q1 vdd vss fb_div_tspc
Xqa q0 nq0 vdd vss fb_div_inv
Xqb q1 nq1 vdd vss fb_div_inv
Xsa nq0 s0 vdd vss fb_div_inv
Xda nq0 nq1 da vdd vss fb_div_nand
Xm3 m0 m1 nsel3 vdd vss fb_div_nand
Xm3i nsel3 sel3 vdd vss fb_div_inv
Xdb s0 sel3 db vdd vss fb_div_nand

* select fb8 for m = 1
Xm0i m0 nm0 vdd vss fb_div_inv
Xs1 nm0 m1 sel1 vdd vss fb_div_nor
Xs1i sel1 nsel1 vdd vss fb_div_inv
Xmx sel1 e8 nsel1 s0 outb vdd vss fb_div_aoi
Xo outb out vdd vss fb_div_drive

.ends fb_div

* TSPC flip-flop, q is the inverse of d after the rising edge
.subckt fb_div_tspc clk d q vdd vss
Xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ series pair sized for 1 GHz at ss hot
Xp2 a clk n1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn1 a d vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
Xp3 b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 b a n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn3 n2 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xp4 q b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn4 q clk n3 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn5 n3 b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fb_div_tspc

* Output driver
.subckt fb_div_drive a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ PFD or counter input and wire
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends fb_div_drive

* Inverter
.subckt fb_div_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88 $ drives one flop clock at 1 GHz
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
.ends fb_div_inv

* Two-input NAND
.subckt fb_div_nand a b y vdd vss
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends fb_div_nand

* Two-input NOR
.subckt fb_div_nor a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends fb_div_nor

* AND-OR-invert, y = not (a and b or c and d)
.subckt fb_div_aoi a b c d y vdd vss
Xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnc y c n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xnd n2 d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpc y c p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xpd y d p1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends fb_div_aoi
