Band weights compressed at the top
==================================

A DC operating point of the bias at tt gave a tail current ratio of 2.46 between band 7 and band 0 at vctrl 0.5 V, against the 43/16 = 2.69 of the band weights.
The bank devices and the bank input diode were l=0.5, so channel-length modulation cut the bank current as vbn rose from 0.83 V in band 0 to 1.04 V in band 7.
The bank devices and the bandy diode are now l=1 at twice the width, and the band switches W=40, which raised the ratio to 2.57.
The rest of the loss is between the vbn diode and the cell tails, whose drain voltages differ, and stays unless the cell tail is lengthened.
