* Current-steering charge pump

.subckt pump up upb dn dnb k0 k1 k2 k3 k4 vctrl vdd vss
* auxiliary bias, free of start-up states
* Every resistor is res_high_po, a linear model. xhigh_po's voltage-dependent body left the divider
* unconverged in the whole core's DC solution, and ngspice drops its temperature coefficient.
XRX1 vdd aux1 vss sky130_fd_pr__res_high_po w=0.69 l=105  $ 50 kohm segment, sets only the auxiliary bias
XRX2 aux1 aux2 vss sky130_fd_pr__res_high_po w=0.69 l=105
XRX3 aux2 aux3 vss sky130_fd_pr__res_high_po w=0.69 l=105
XRX4 aux3 nbias vss sky130_fd_pr__res_high_po w=0.69 l=105
XNX1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNX2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPX1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* take a fifth of the supply
XRA1 vdd div1 vss sky130_fd_pr__res_high_po w=0.69 l=105  $ ratio set by segment counts, so corner-free
XRA2 div1 div2 vss sky130_fd_pr__res_high_po w=0.69 l=105
XRA3 div2 div3 vss sky130_fd_pr__res_high_po w=0.69 l=105
XRA4 div3 div4 vss sky130_fd_pr__res_high_po w=0.69 l=105
XRA5 div4 div5 vss sky130_fd_pr__res_high_po w=0.69 l=105
XRA6 div5 div6 vss sky130_fd_pr__res_high_po w=0.69 l=105
XRA7 div6 div7 vss sky130_fd_pr__res_high_po w=0.69 l=105
XRA8 div7 vref vss sky130_fd_pr__res_high_po w=0.69 l=105
XRB1 vref div9 vss sky130_fd_pr__res_high_po w=0.69 l=105
XRB2 div9 vss vss sky130_fd_pr__res_high_po w=0.69 l=105

* force vref across six filter resistors
XPO1 ota1 sense otatail otatail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt pair works at a 0.36 V input
XPO2 vbp vref otatail otatail sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPO3 otatail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNO1 ota1 ota1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO2 vbp ota1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR1 prefs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ two up units
XPR2 prefs vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPRS sense vss prefs vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copies the code switch drop
* The unit current is vdd/5 over six segments of the filter's zero resistor type and width, each 1/0.85
* of its length, so Icp*R holds over the resistor corner and temperature. res_high_po, since ngspice
* drops xhigh_po's coefficient.
XRS1 sense rs1 vss sky130_fd_pr__res_high_po w=1.41 l=63.93
XRS2 rs1 rs2 vss sky130_fd_pr__res_high_po w=1.41 l=63.93
XRS3 rs2 rs3 vss sky130_fd_pr__res_high_po w=1.41 l=63.93
XRS4 rs3 rs4 vss sky130_fd_pr__res_high_po w=1.41 l=63.93
XRS5 rs4 rs5 vss sky130_fd_pr__res_high_po w=1.41 l=63.93
XRS6 rs5 vss vss sky130_fd_pr__res_high_po w=1.41 l=63.93

* copy 4 uA to the down mirror
XPC1 pcopys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPC2 pcopys vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPCS vbn vss pcopys vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNRS vbn vdd nrefs vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ copies the code switch drop
XNR1 nrefs vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ two down units
XNR2 nrefs vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15  $ dominant pole of the sense loop, also holds the gates against switching kicks
XCN vbn vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* invert the code for the up switches
XPKI0 kb0 k0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNKI0 kb0 k0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPKI1 kb1 k1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNKI1 kb1 k1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPKI2 kb2 k2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNKI2 kb2 k2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPKI3 kb3 k3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNKI3 kb3 k3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPKI4 kb4 k4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNKI4 kb4 k4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* up sources, binary weighted
XPU0_1 us0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit of 2 uA, repeated because the kit's width bins break a widened ratio
XPUK0 upsum kb0 us0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ width tracks weight, so every unit sees one drop
XPU1_1 us1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU1_2 us1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUK1 upsum kb1 us1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU2_1 us2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU2_2 us2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU2_3 us2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU2_4 us2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUK2 upsum kb2 us2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPU3_1 us3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3_2 us3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3_3 us3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3_4 us3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3_5 us3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3_6 us3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3_7 us3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3_8 us3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUK3 upsum kb3 us3 vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPU4_1 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_2 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_3 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_4 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_5 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_6 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_7 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_8 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_9 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_10 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_11 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_12 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_13 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_14 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_15 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4_16 us4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPUK4 upsum kb4 us4 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* down sinks, binary weighted
XND0_1 ds0 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit of 2 uA
XNDK0 dnsum k0 ds0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XND1_1 ds1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND1_2 ds1 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDK1 dnsum k1 ds1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2_1 ds2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2_2 ds2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2_3 ds2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND2_4 ds2 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDK2 dnsum k2 ds2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XND3_1 ds3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3_2 ds3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3_3 ds3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3_4 ds3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3_5 ds3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3_6 ds3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3_7 ds3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND3_8 ds3 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDK3 dnsum k3 ds3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND4_1 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_2 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_3 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_4 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_5 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_6 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_7 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_8 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_9 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_10 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_11 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_12 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_13 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_14 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_15 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4_16 ds4 vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNDK4 dnsum k4 ds4 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering switches
XPSO vctrl upb upsum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ sized for 40 uA at k = 20
XPSD dump up upsum vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNSO vctrl dn dnsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNSD dump dnb dnsum vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold dump at vctrl
* Two five-transistor stages share the output, so one of the two pairs covers each end of the range.
XNB1 bufn vctrl ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNB2 dump dump ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBT ntail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice the auxiliary current, 10 uA
XPBL1 bufn bufn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBL2 dump bufn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB1 bufp vctrl ptail ptail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ well tied to source widens the range
XPB2 dump dump ptail ptail sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPBT ptail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNBL1 bufp bufp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBL2 dump bufp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ absorbs the reset overlap charge

* start the reference loop near its bias
.nodeset v(vbp)=0.55
.ends pump
