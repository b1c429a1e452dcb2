* Tap multiplexer

.subckt tap_mux in1 in2 in3 m0 m1 out vdd vss

* invert select bits
Xm0n m0b m0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static select, min size
Xm0p m0b m0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xm1n m1b m1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xm1p m1b m1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* decode m = 1, 2, 3
Xd1 m0b m1 sel1 vdd vss tap_mux_nor
Xd2 m0 m1b sel2 vdd vss tap_mux_nor
Xd3 m0b m1b sel3 vdd vss tap_mux_nor
Xi1 sel1 sel1b vdd vss tap_mux_inv
Xi2 sel2 sel2b vdd vss tap_mux_inv
Xi3 sel3 sel3b vdd vss tap_mux_inv

* pass one input
Xt1 in1 sel1 sel1b out vdd vss tap_mux_gate
Xt2 in2 sel2 sel2b out vdd vss tap_mux_gate
Xt3 in3 sel3 sel3b out vdd vss tap_mux_gate

.ends tap_mux

* Transmission gate, the only load an input sees
.subckt tap_mux_gate in on onb out vdd vss
Xn in on out vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 1 kohm on, a few fF on the tap
Xp in onb out vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x n for equal rise and fall
.ends tap_mux_gate

* Two-input NOR
.subckt tap_mux_nor a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static select, min size
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tap_mux_nor

* Inverter
.subckt tap_mux_inv a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static select, min size
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends tap_mux_inv
