* Eight-cell ring oscillator

.subckt ring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss

* delay cells, the last pair crossed
Xcell0 p0 n0 p1 n1 vbn vbp vdd vss delay_cell
Xcell1 p1 n1 p2 n2 vbn vbp vdd vss delay_cell
Xcell2 p2 n2 p3 n3 vbn vbp vdd vss delay_cell
Xcell3 p3 n3 p4 n4 vbn vbp vdd vss delay_cell
Xcell4 p4 n4 p5 n5 vbn vbp vdd vss delay_cell
Xcell5 p5 n5 p6 n6 vbn vbp vdd vss delay_cell
Xcell6 p6 n6 p7 n7 vbn vbp vdd vss delay_cell
Xcell7 p7 n7 n0 p0 vbn vbp vdd vss delay_cell

* converters on every cell output
Xconv0 p1 n1 ck0 vbc vdd vss converter
Xconv1 p2 n2 ck1 vbc vdd vss converter
Xconv2 p3 n3 ck2 vbc vdd vss converter
Xconv3 p4 n4 ck3 vbc vdd vss converter
Xconv4 p5 n5 ck4 vbc vdd vss converter
Xconv5 p6 n6 ck5 vbc vdd vss converter
Xconv6 p7 n7 ck6 vbc vdd vss converter
Xconv7 n0 p0 ck7 vbc vdd vss converter

* tap mux input loads, each the mux's own input gate held off
* ck0 carries two here because the feedback divider is its third load. The ring is drawn, so its
* extraction carries every wire load of the nodes, the taps and the bias nets.
Xdummy0_0 ck0 vss vdd dummy0_0 vdd vss tap_mux_gate
Xdummy0_1 ck0 vss vdd dummy0_1 vdd vss tap_mux_gate
Xdummy1_0 ck1 vss vdd dummy1_0 vdd vss tap_mux_gate
Xdummy1_1 ck1 vss vdd dummy1_1 vdd vss tap_mux_gate
Xdummy1_2 ck1 vss vdd dummy1_2 vdd vss tap_mux_gate
Xdummy2_0 ck2 vss vdd dummy2_0 vdd vss tap_mux_gate
Xdummy2_1 ck2 vss vdd dummy2_1 vdd vss tap_mux_gate
Xdummy2_2 ck2 vss vdd dummy2_2 vdd vss tap_mux_gate
Xdummy3_0 ck3 vss vdd dummy3_0 vdd vss tap_mux_gate
Xdummy3_1 ck3 vss vdd dummy3_1 vdd vss tap_mux_gate
Xdummy3_2 ck3 vss vdd dummy3_2 vdd vss tap_mux_gate
Xdummy4_0 ck4 vss vdd dummy4_0 vdd vss tap_mux_gate
Xdummy4_1 ck4 vss vdd dummy4_1 vdd vss tap_mux_gate
Xdummy4_2 ck4 vss vdd dummy4_2 vdd vss tap_mux_gate
Xdummy5_0 ck5 vss vdd dummy5_0 vdd vss tap_mux_gate
Xdummy5_1 ck5 vss vdd dummy5_1 vdd vss tap_mux_gate
Xdummy5_2 ck5 vss vdd dummy5_2 vdd vss tap_mux_gate
Xdummy6_0 ck6 vss vdd dummy6_0 vdd vss tap_mux_gate
Xdummy6_1 ck6 vss vdd dummy6_1 vdd vss tap_mux_gate
Xdummy6_2 ck6 vss vdd dummy6_2 vdd vss tap_mux_gate
Xdummy7_0 ck7 vss vdd dummy7_0 vdd vss tap_mux_gate
Xdummy7_1 ck7 vss vdd dummy7_1 vdd vss tap_mux_gate
Xdummy7_2 ck7 vss vdd dummy7_2 vdd vss tap_mux_gate

.ends ring
