* Irota clocking core top level

.subckt irota ref_in trig_in trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 trig8 trig9
+ k0 k1 k2 k3 k4 m0 m1 band0 band1 band2 preset pump_en clk_logic fb8 vctrl vdd vss

* reference divider and logic clock
Xref_div ref_in k0 k1 k2 k3 k4 ref_k clk_logic vdd vss ref_div

* phase detector, pump and filter
Xpfd ref_k fb pump_en up upb dn dnb vdd vss pfd
Xpump up upb dn dnb k0 k1 k2 k3 k4 vctrl vdd vss pump
Xfilter vctrl preset vpre vdd vss filter

* replica bias
Xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd vss bias

* ring and feedback divider on its first converter
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss ring
Xfb_div ck0 m0 m1 fb8 fb vdd vss fb_div

* replica line
Xline trig_in vbn vbp vbc m0 m1 trig0 trig1 trig2 trig3 trig4 trig5 trig6 trig7 trig8 trig9 vdd vss line

.ends irota
