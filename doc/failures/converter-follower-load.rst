Converter followers loading the ring at ss_hot
==============================================

In the follower converter that was tried, with followers of W=10 L=0.5 and input pads sized for 20.7 fF of small-signal input capacitance at VDD - 0.42 V (the earlier pair had 20.0 fF), the converter testbench at ss_hot found band 7 topping out at 610 MHz, so no band reached 625 MHz.
A follower's gate is bootstrapped only while its source keeps up, and on every falling input edge the source is slew-limited by its sink, so the cell then charges most of the follower's gate capacitance as well.
Shortening the pads to L=0.5 raised the top of band 7 to 624 MHz, and narrowing the followers to W=8 raised it to 635 MHz at ss_hot and 764 MHz at tt.
The tt figure agrees with the 766 MHz top of the ring testbench, which ran with the earlier converter, although the small-signal input capacitance is now 15.6 fF.
Compare converter loads by the ring frequency they allow, because the small-signal figure understates a follower's load.
