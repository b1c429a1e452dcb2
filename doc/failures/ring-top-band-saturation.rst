Top bands saturating at 125 C and 1.71 V
========================================

With geometric band weights of 1:4.5 the ring testbench at ss_hot gave a ceiling of 714 MHz but only 3.5 to 3.7% overlap between bands 6 and 7, and the crossing testbench gave 1.7 to 1.9% at ss, 125 C, 1.71 V with res low and 3.3 to 3.5% at ff, 125 C, 1.71 V (schematic, commit 80a9582).
The fine range of band 7 falls to 1.05 to 1.09 there, because the cell's frequency stops following its tail current near 720 MHz at ss and 125 C.
A DC operating point of the bias at band 7 and vctrl 1.2 V at ss, 125 C, res low shows the replica's tail node at 0.31 V, the input device near 1.4 V of gate drive at 1.2 mA, the tail in triode, vbp at 0.11 V and the replica 111 mV below its low-level reference.
Wider loads helped only in part: with the vbp device at W=14 or W=18 (L=0.35) the worst overlap at ss, 125 C, res low rose from 1.9 to 3.5 and 3.7%, and an input device of W=25 did not change it once the band unit was re-centred.
The band weights are now tapered toward band 7 (steps from 1.278 down to 1.151), sized from the ss_hot run so that every overlap there is near 6% while band 7 still reaches 700 MHz.
With that map the ring testbench gives 5.97% overlap at ss_hot and a ceiling of 711 MHz (commit 5045896), but the crossing at ss, 125 C, res low still has 4.8, 3.5 and 3.0% between bands 4 to 7, because the same setting carries 1.34 times the current of ss_hot there.
After the band unit was lowered by 1.3% for margin on the crossing floor, the figures are 6.02% and 709.7 MHz at ss_hot and 3.12% at ss, 125 C, res low (commit 0c4a792).
This stays open: the cell must keep its frequency rising with current up to about 800 MHz at ss, 125 C and 1.71 V (input device and load W/L), before the map can hold 5% at that crossing.
