Band 7 short of 625 MHz at ss_hot
=================================

The ring testbench at ss_hot reached only 555 MHz at band 7 and vctrl 1.2 V, against the specification's 625 MHz, while tt gave 696 MHz and ff_cold 851 MHz.
The frequency per microampere of tail current is nearly the same at every corner at the bottom of the range, so the spread comes from the bias current.
The reference is Vgs(nref) over an xhigh_po resistor, and the resistor follows only its res corner in these runs (45 kohm at tt, 51 kohm at ss_hot, 38 kohm at ff_cold, with no visible temperature change), so the tail current is 15% low at ss_hot and 17% high at ff_cold.
At the top of band 7 at 1.71 V the replica amplifier also runs out of range (vbp near 0.21 V), which leaves a 27 mV replica error and a wider swing.
A denser nref (near its zero-tempco point) and a weak-inversion beta multiplier were tried in DC operating points, and neither flattened the tail current at both corners (the beta multiplier gave 7% low at ss_hot and 16% high at ff_cold at the top of band 7), so neither was kept.
The row stays unmet in this design, and a corner-flat tail current (a reference that does not scale with 1/R, or a trimmed band unit) is the fix still open.
