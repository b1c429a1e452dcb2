Converter duty cycle off centre
===============================

The converter testbench at tt with the ring at 626 MHz gave a duty cycle of 47.65% on all eight outputs, with no mismatch.
The output inverter (nfet W=1, pfet W=2.5) switched below the middle of the folded stage's swing, so the output rose late and fell early.
The inverter's pfet is now W=4, which moved the duty cycle by about 1.5% per micrometre in a sine-driven testbench and centres it near 50%.
