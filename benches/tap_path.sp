* Tap path through the mux selects and the trigger buffer, and the trigger receiver

.option method=trap klu

* converter output stage and its predriver
.subckt tap_source a y vdd vss
Xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* two dummy mux inputs and three tap wires
.subckt tap_node a vdd vss
Xd1 a a a vss vss dummy1 vdd vss tap_mux
Xd2 a a a vss vss dummy2 vdd vss tap_mux
Cw a vss 9f
.ends

* pad driver for the trigger input
.subckt trigger_pad a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* supplies and the launch cell's bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Vbn vbn 0 0.7
Vbp vbp 0 1.0

* stimulus
Vedge edge 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Vtrig trig 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)

* device under test, select m = 1
Xs1_1 edge tap1_1 vdd vss tap_source
Xn1_1 tap1_1 vdd vss tap_node
Xs1_2 vss tap1_2 vdd vss tap_source
Xn1_2 tap1_2 vdd vss tap_node
Xs1_3 vss tap1_3 vdd vss tap_source
Xn1_3 tap1_3 vdd vss tap_node
Xm1 tap1_1 tap1_2 tap1_3 vdd vss mux1 vdd vss tap_mux
Xb1 mux1 trig1 vdd vss trig_buf
Cl1 trig1 vss 50f

* device under test, select m = 2
Xs2_1 vss tap2_1 vdd vss tap_source
Xn2_1 tap2_1 vdd vss tap_node
Xs2_2 edge tap2_2 vdd vss tap_source
Xn2_2 tap2_2 vdd vss tap_node
Xs2_3 vss tap2_3 vdd vss tap_source
Xn2_3 tap2_3 vdd vss tap_node
Xm2 tap2_1 tap2_2 tap2_3 vss vdd mux2 vdd vss tap_mux
Xb2 mux2 trig2 vdd vss trig_buf
Cl2 trig2 vss 50f

* device under test, select m = 3
Xs3_1 vss tap3_1 vdd vss tap_source
Xn3_1 tap3_1 vdd vss tap_node
Xs3_2 vss tap3_2 vdd vss tap_source
Xn3_2 tap3_2 vdd vss tap_node
Xs3_3 edge tap3_3 vdd vss tap_source
Xn3_3 tap3_3 vdd vss tap_node
Xm3 tap3_1 tap3_2 tap3_3 vdd vdd mux3 vdd vss tap_mux
Xb3 mux3 trig3 vdd vss trig_buf
Cl3 trig3 vss 50f

* device under test, trigger receiver into the launch cell with its wire loads
Xpad trig trig_in vdd vss trigger_pad
Xrx trig_in lp0 ln0 vdd vss receiver
Xlaunch lp0 ln0 lp1 ln1 vbn vbp vdd vss delay_cell
Cwp0 lp0 vss 10f
Cwn0 ln0 vss 10f
Cwp1 lp1 vss 10f
Cwn1 ln1 vss 10f

* measurements
.control
save v(trig_in) v(lp0) v(ln0) v(tap1_1) v(tap2_2) v(tap3_3) v(trig1) v(trig2) v(trig3)
tran 2p 6n

* take the levels from the received trigger's swing
let supply = vecmax(v(trig_in))
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* measure each select's delay on both edges
* Rising edges are taken after 0.5 ns and falling edges after 2.5 ns. The crossings go to /dev/null,
* so that the log holds only the figures printed at the end.
meas tran rise1 trig v(tap1_1) val=half rise=1 td=0.5n targ v(trig1) val=half rise=1 td=0.5n > /dev/null
meas tran fall1 trig v(tap1_1) val=half fall=1 td=2.5n targ v(trig1) val=half fall=1 td=2.5n > /dev/null
meas tran rise2 trig v(tap2_2) val=half rise=1 td=0.5n targ v(trig2) val=half rise=1 td=0.5n > /dev/null
meas tran fall2 trig v(tap2_2) val=half fall=1 td=2.5n targ v(trig2) val=half fall=1 td=2.5n > /dev/null
meas tran rise3 trig v(tap3_3) val=half rise=1 td=0.5n targ v(trig3) val=half rise=1 td=0.5n > /dev/null
meas tran fall3 trig v(tap3_3) val=half fall=1 td=2.5n targ v(trig3) val=half fall=1 td=2.5n > /dev/null

* measure the 10 to 90% edges of each trigger
meas tran edge_rise1 trig v(trig1) val=low rise=1 td=0.5n targ v(trig1) val=high rise=1 td=0.5n > /dev/null
meas tran edge_fall1 trig v(trig1) val=high fall=1 td=2.5n targ v(trig1) val=low fall=1 td=2.5n > /dev/null
meas tran edge_rise2 trig v(trig2) val=low rise=1 td=0.5n targ v(trig2) val=high rise=1 td=0.5n > /dev/null
meas tran edge_fall2 trig v(trig2) val=high fall=1 td=2.5n targ v(trig2) val=low fall=1 td=2.5n > /dev/null
meas tran edge_rise3 trig v(trig3) val=low rise=1 td=0.5n targ v(trig3) val=high rise=1 td=0.5n > /dev/null
meas tran edge_fall3 trig v(trig3) val=high fall=1 td=2.5n targ v(trig3) val=low fall=1 td=2.5n > /dev/null

* compare the receiver's two outputs on each edge
meas tran lp0_fall when v(lp0)=half fall=1 td=0.5n > /dev/null
meas tran ln0_rise when v(ln0)=half rise=1 td=0.5n > /dev/null
meas tran lp0_rise when v(lp0)=half rise=1 td=2.5n > /dev/null
meas tran ln0_fall when v(ln0)=half fall=1 td=2.5n > /dev/null
meas tran lp0_edge_rise trig v(lp0) val=low rise=1 td=0.5n targ v(lp0) val=high rise=1 td=0.5n > /dev/null
meas tran lp0_edge_fall trig v(lp0) val=high fall=1 td=0.5n targ v(lp0) val=low fall=1 td=0.5n > /dev/null
meas tran ln0_edge_rise trig v(ln0) val=low rise=1 td=0.5n targ v(ln0) val=high rise=1 td=0.5n > /dev/null
meas tran ln0_edge_fall trig v(ln0) val=high fall=1 td=0.5n targ v(ln0) val=low fall=1 td=0.5n > /dev/null

* gather the figures in ps
let path_delay_m1_rise_ps = rise1 * 1e12
let path_delay_m1_fall_ps = fall1 * 1e12
let path_delay_m2_rise_ps = rise2 * 1e12
let path_delay_m2_fall_ps = fall2 * 1e12
let path_delay_m3_rise_ps = rise3 * 1e12
let path_delay_m3_fall_ps = fall3 * 1e12
let rises = vector(3)
let rises[0] = rise1
let rises[1] = rise2
let rises[2] = rise3
let falls = vector(3)
let falls[0] = fall1
let falls[1] = fall2
let falls[2] = fall3
let rise_spread = vecmax(rises) - vecmin(rises)
let fall_spread = vecmax(falls) - vecmin(falls)
let path_delay_spread_ps = 1e12 * (rise_spread gt fall_spread ? rise_spread : fall_spread)
let edges = vector(3)
let edges[0] = edge_rise1
let edges[1] = edge_rise2
let edges[2] = edge_rise3
let trig_rise_ps = 1e12 * vecmax(edges)
let edges[0] = edge_fall1
let edges[1] = edge_fall2
let edges[2] = edge_fall3
let trig_fall_ps = 1e12 * vecmax(edges)
let skew_rise = lp0_fall - ln0_rise
let skew_fall = lp0_rise - ln0_fall
let receiver_skew_ps = 1e12 * (abs(skew_fall) gt abs(skew_rise) ? skew_fall : skew_rise)
let edges = vector(4)
let edges[0] = lp0_edge_rise
let edges[1] = lp0_edge_fall
let edges[2] = ln0_edge_rise
let edges[3] = ln0_edge_fall
let receiver_edge_ps = 1e12 * vecmax(edges)

print path_delay_m1_rise_ps path_delay_m1_fall_ps path_delay_m2_rise_ps path_delay_m2_fall_ps
print path_delay_m3_rise_ps path_delay_m3_fall_ps path_delay_spread_ps trig_rise_ps trig_fall_ps
print receiver_skew_ps receiver_edge_ps
.endc
.end
