* Trigger buffer

.subckt trig_buf in out vdd vss

* drive middle stage
* Twice the minimum length and four times the area of a minimum inverter at the same drive, because
* the kit's nfet_01v8 mismatch grows about 2.4 times at minimum length and this stage times the trigger.
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.3 ad=0.487 as=0.487 pd=3.94 ps=3.94
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* drive 50 fF load
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fall within 150 ps at ss hot
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58

.ends trig_buf
