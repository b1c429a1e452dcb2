Top bands saturating at 125 C and 1.71 V
========================================

With geometric band weights of 1:4.5 the ring testbench at ss_hot gave a ceiling of 714 MHz but only 3.5 to 3.7% overlap between bands 6 and 7, and the crossing testbench gave 1.7 to 1.9% at ss, 125 C, 1.71 V with res low and 3.3 to 3.5% at ff, 125 C, 1.71 V (schematic, commit 80a9582).
The fine range of band 7 falls to 1.05 to 1.09 there, because the cell's frequency stops following its tail current near 720 MHz at ss and 125 C.
A DC operating point of the bias at band 7 and vctrl 1.2 V at ss, 125 C, res low shows the replica's tail node at 0.31 V, the input device near 1.4 V of gate drive at 1.2 mA, the tail in triode, vbp at 0.11 V and the replica 111 mV below its low-level reference.
Wider loads helped only in part: with the vbp device at W=14 or W=18 (L=0.35) the worst overlap at ss, 125 C, res low rose from 1.9 to 3.5 and 3.7%, and an input device of W=25 did not change it once the band unit was re-centred.
The band weights are now tapered toward band 7 (steps from 1.278 down to 1.151), sized from the ss_hot run so that every overlap there is near 6% while band 7 still reaches 700 MHz.
With that map the ring testbench gives 5.97% overlap at ss_hot and a ceiling of 711 MHz (commit 5045896), but the crossing at ss, 125 C, res low still has 4.8, 3.5 and 3.0% between bands 4 to 7, because the same setting carries 1.34 times the current of ss_hot there.
After the band unit was lowered by 1.3% for margin on the crossing floor, the figures are 6.02% and 709.7 MHz at ss_hot and 3.12% at ss, 125 C, res low (commit 0c4a792).
A DC operating point of the bias at band 7, vctrl 1.2 V, ss, 125 C, res low (commit 7e61479) then showed why the top bands stopped rising.
The replica carried 1221 uA with vbp at 0.091 V and sat 138 mV below its low-level reference, and it had already lost the low level by 59 mV in band 5 at the same vctrl.
The diode carries a fixed current at the fixed swing, so the vbp device must carry the rest of the tail current, over 1 mA there, and it ran out of range.

The load is now a diode of W=6 and a vbp device of W=14 (both L=0.35 as before).
The smaller diode gate makes the cell faster at a given tail current, so the wider vbp device costs no power.
At the 312.5 MHz point of the replica testbench at tt a cell's tail fell from 318 to 313 uA (commit 7e2d65d), and the same DC operating point at ss, 125 C, res low gives 1234 uA with vbp at 0.255 V and the replica 27 mV below its reference.
The band weights were then refitted from ring runs of the new cell at the seven points.
Each point's frequency was read against the replica's tail current from a DC operating point of the bias, band 0 was set for a floor of 306.8 MHz at ff, 125 C, 1.71 V, and each following weight was taken as the largest that keeps 5.8% overlap with the band below at every point.
The weights are now 16, 20.28, 25.57, 32, 39.72, 48.82, 58.71 and 68.4 (/16).
The half-width replica of the note on bias power came after this and moved the band unit down by a further 1.4%.

The ring and crossing testbenches give these figures before (commit 7e61479) and after (commit ff36cd8), from the schematic, without mismatch.

.. list-table::
   :header-rows: 1

   * - Point
     - Floor (MHz)
     - Ceiling (MHz)
     - Overlap
     - Span
   * - tt
     - 244.31 to 243.28
     - 928.01 to 901.17
     - 8.03 to 8.46%
     - 3.80 to 3.70
   * - ss_hot
     - 230.81 to 229.26
     - 709.73 to 722.48
     - 6.02 to 6.43%
     - 3.07 to 3.15
   * - ff_cold
     - 271.08 to 269.29
     - 1130.68 to 1090.23
     - 9.82 to 10.19%
     - 4.17 to 4.05
   * - ss, -40 C, 1.71 V, res high
     - 228.48 to 220.90
     - 904.68 to 872.00
     - 9.32 to 9.94%
     - 3.96 to 3.95
   * - ff, 125 C, 1.71 V, res low
     - 308.91 to 306.98
     - 846.32 to 849.73
     - 5.31 to 5.73%
     - 2.74 to 2.77
   * - ss, 125 C, 1.71 V, res low
     - 276.23 to 273.32
     - 718.20 to 761.20
     - 3.12 to 5.81%
     - 2.60 to 2.79
   * - ff, -40 C, 1.89 V, res high
     - 230.92 to 228.62
     - 1009.53 to 968.75
     - 10.18 to 10.56%
     - 4.37 to 4.24

The smaller diode has costs that stay within their rows.
At the 200 ps setting at tt the diode's share of the load current fell from 0.502 to 0.427 and the gap between the ring's low level and a settled line node rose from 1.51 to 1.74 mV (replica testbench, commit ff36cd8).
At ss, -40 C, 1.71 V, res high the share is 0.215 (the same testbench run by hand on commit ff36cd8) against 0.245 in the crossing record of commit 8f88b22.
Under mismatch the bank devices move each band by about 1%, so the worst overlap at ss_hot in the ring testbench is 5.76% with seed 1 and 4.84% with seed 2 (bands 1 and 2), against 5.46% and 4.56% before (hand runs of commits ff36cd8 and 7e61479).
The ring rows run without mismatch, and the bank's mismatch is left open.
Band 0 at ss_hot now needs 1.313 V for 312.5 MHz against 1.269 V before, so the replica testbench, which holds band 0, stops at its 1.3 V limit at ss_hot, where the loop uses band 1.
