Bias bandwidth lost to the wider band bank
==========================================

After the band weights were widened to 1:4.5, the bias AC testbench gave 14.8 MHz at tt and 12.3 MHz at ss_hot from vctrl to vbp, against the 15 MHz row.
The bank devices were l=1, and their total gate area on bandy grew from about 590 to 820 um x 1 um, so the pole of the bandy diode fell to near 20 MHz.
The bank devices and the bandy diode are now l=0.5 at half the width, a quarter of the gate area.
The same testbench then gave 23.9 MHz at tt, 19.6 MHz at ss_hot and 26.6 MHz at ff_cold (commit 5045896). Channel-length modulation costs band 7 about 3% of its weight at l=0.5 (DC operating point at tt and ss_hot), which the band overlap allows.
