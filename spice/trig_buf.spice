* Trigger buffer

.subckt trig_buf in out vdd vss

* drive middle stage
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ about 4 fF on the mux output
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drive 50 fF load
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall within 150 ps at ss hot
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

.ends trig_buf
