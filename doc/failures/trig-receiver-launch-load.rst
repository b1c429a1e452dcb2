Receiver too weak for the launch cell
=====================================

The first tap path testbench at tt gave receiver edges of 149 ps (10 to 90%) and 9 ps between the crossings of outp and outn.
The output inverters (nfet W=2, pfet W=4) had been sized for about 10 fF a side, but the launch cell's W=17 L=0.5 input pair and its wire present about 70 fF to each output.
The output inverters are now nfet W=4 and pfet W=8, the split inverter and the always-on pass gate were widened to drive them, and the cross-coupled pair is a quarter of the driver.
The split inverter's pfet (W=3.0 on W=1.3) and the pass gate width (W=1.2) were then chosen from a sweep at tt, ss_hot and ff_cold for the least skew on both edges.
A stronger cross-coupled pair made the slow-corner skew worse on the falling input edge, so it was not used.
