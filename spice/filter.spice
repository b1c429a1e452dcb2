* Loop filter with preset switch

.subckt filter vctrl preset vpre vdd vss
* zero resistor, 12.3 kohm
* The pump's unit reference segment at 0.816 of its length, so Icp*R is set by geometry. On the extracted
* ring 12.8 kohm put the loop at 1.502 MHz at ff_cold and 0.542 MHz at ss_hot, so it is 4% shorter.
* res_high_po, because ngspice drops xhigh_po's temperature coefficient.
Xzero vctrl zero vss sky130_fd_pr__res_high_po w=1.41 l=52.17

* integrating capacitor, 75 pF
XC1_1 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95  $ 40 plates of 1.875 pF
XC1_2 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_3 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_4 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_5 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_6 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_7 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_8 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_9 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_10 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_11 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_12 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_13 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_14 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_15 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_16 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_17 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_18 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_19 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_20 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_21 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_22 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_23 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_24 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_25 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_26 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_27 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_28 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_29 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_30 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_31 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_32 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_33 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_34 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_35 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_36 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_37 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_38 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_39 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95
XC1_40 zero vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30.95

* ripple capacitor, 2.5 pF
XC2_1 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7
XC2_2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=25 l=24.7

* preset control
XPI presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNI presetb preset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* preset switches
* Switch the C1 plate as well, because through the zero resistor alone it was still 70 mV off when preset fell at tt.
XNV vctrl preset vpre vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt conducts at 0.85 V in ss at -40 C
XPV vctrl presetb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt at its safe length
XNZ zero preset vpre vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ twice the width, as it charges C1
XPZ zero presetb vpre vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends filter
