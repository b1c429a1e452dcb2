Band 7 short of 625 MHz at ss_hot
=================================

The ring testbench at ss_hot reached only 555 MHz at band 7 and vctrl 1.2 V, against the specification's 625 MHz, while tt gave 696 MHz and ff_cold 851 MHz.
The frequency per microampere of tail current was nearly the same at every corner at the bottom of the range, so the spread came from the bias current, which followed Vgs(nref) over an xhigh_po resistor (reference 13.5 uA at ss_hot, 17.1 uA at tt and 22.1 uA at ff_cold in a DC operating point of the bias).
The reference is now the difference of Vgs between nref and an eight times wider device in weak inversion, over a short rref, so the threshold corner cancels and the difference rises with temperature.
At the top of band 7 at 1.71 V the loads also ran out of range (vbp near 0.21 V, a 27 mV replica error), so raising the current alone gave no more than about 600 MHz, and the cell's vbp devices were widened from W=7 to W=10 (see the note on the load headroom).
With both changes the ring testbench gives 294 to 628 MHz at ss_hot, 283 to 766 MHz at tt and 292 to 889 MHz at ff_cold, which meets the specification's rows at every corner but not the 280 to 700 MHz target that leaves room for layout.
Because Gm still follows 1/R while the reference no longer does, c now spreads from 1.21 V at ff_cold to 2.56 V at ss_hot, at the edges of its 1.2 to 2.6 V budget, and α at 0.5 V reaches 0.604 /V at ff_cold.
A transconductor whose Gm follows the new reference, instead of rgm, is the fix still open for both the target and the c spread.
