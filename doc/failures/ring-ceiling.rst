Band 7 short of its ceiling
===========================

The first ring testbench at tt reached only 643 MHz at band 7 and vctrl 1.2 V, against the 700 MHz design target, with a fine range of 1.16 in band 7.
The transconductor's c was near 2.4 V in frequency terms, which narrowed every band, and the replica error at high current (24 mV) widened the swing at the top of the range.
The degeneration resistor was cut from l=90 to l=63 (c near 1.43 V), and the replica amplifier gain was raised.
The same testbench then gave 696 MHz at tt.
Two losses remain at the top of the range: the tail current falls short of the band weight as vbn rises (1% in band 1 up to 9% in band 7 at vctrl 0.85 V, from channel-length modulation between the vbn diode, the bank and the tails), and the frequency rises more slowly than the tail current.
