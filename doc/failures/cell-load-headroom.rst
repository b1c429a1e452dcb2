Cell loads out of range at the top of band 7
============================================

In ring testbench runs at ss_hot with the band unit raised by a quarter, band 7 at vctrl 1.2 V reached only 604 MHz, and the ring's low level fell to 0.78 V against a 0.93 V reference.
The vbp devices (W=7 L=0.35, as the diodes) could not carry about 900 uA at a 0.78 V swing and 1.71 V even with vbp near ground, so the replica amplifier lost control of the swing.
The vbp device of each load is now W=10 while the diode stays at W=7, which keeps the diode's share near one half at the 200 ps setting (0.494 at tt) and holds the low level at ss_hot.
The wider device adds drain capacitance, so the same frequency at the bottom of the range needs about 2% more tail current.
