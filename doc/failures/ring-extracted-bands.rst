Band 7 short of 625 MHz on the extracted ring at ss_hot
=======================================================

With the drawn ring, delay cell, converter and bias in place of their schematics, band 7 reached
only 620.06 MHz at ss_hot, where the loaded schematic (10 fF on every ring node, 20 fF on the bias
nets) had reached 722.48 MHz. The extracted ring ran at 0.86 of the schematic at the top of ss_hot,
0.84 at the bottom of tt and 0.88 at the top of tt. Each ring node carried 21.1 fF of wiring, of
which 17.0 fF lay inside the leaf cells (mostly the metal1 over the loads' and the pair's drains,
4.2 fF of it to vdd) and 4.2 fF in the hop. At the crossings the least overlap fell to 4.52%, between bands 0 and 1
at ff, 125 °C, 1.71 V, where the extracted ring's fine range is only 1.14 to 1.24.

Raising the band unit alone cannot mend both. At the top of ss_hot the frequency follows the tail
current with an exponent of about 0.45, so 10% more frequency there needs about 24% more current,
which would lift the floor at ff, 125 °C past 312.5 MHz.

Each attempt below was run with the ring bench at tt, ss_hot and ff_cold and the crossing bench, on
the extracted cells (signoff sim, merged extraction):

1. The map as drawn, weights of 18, 23, 29, 36, 45, 55, 67 and 78 fingers of 1.15 um against
   pbandy's 14: band 7 at ss_hot 620.06 MHz (missed), floors up to 261.72 MHz, least crossing
   overlap 4.52% (missed).
2. Weights of 20, 25, 31, 38, 47, 58, 71 and 86, with the bottom steps cut to what ff, 125 °C
   allows: band 7 at ss_hot 644.30 MHz, floors up to 281.66 MHz, but the top pair at ff, 125 °C
   overlapped by 4.99% (missed).
3. Band 7 at 84 fingers and the band unit (ngmm) 4% wider, 7 fingers of 2.17 um: band 7 at ss_hot
   647.19 MHz, band 0 floors up to 277.68 MHz at the corners and 288.16 MHz at the crossings, least
   overlap 7.12% at ss_hot and 5.23% at the crossings, all met. The loop model at ss_hot then put
   k = 4 at the top of band 7 (vctrl 0.98 V, gain 0.178 /V) and its bandwidth at 0.429 MHz, under
   the specification's 0.5 MHz.
4. The delay cell redrawn with its output wiring cut from 10.0 to 4.9 fF a side (loads in one row
   around a shared vdd column, no metal1 on the output drains), which brought each ring node from
   21.1 to 15.3 fF of wiring, and the band unit back to 7 fingers of 2.085 um: band 7 at ss_hot
   684.18 MHz, band 0 floors up to 283.24 MHz at the corners and 297.93 MHz at the crossings, least
   overlap 7.14% at ss_hot and 5.22% at the crossings. At ss_hot k = 4 now locks in band 7 at
   0.72 V with a gain of 0.235 /V, and the least bandwidth is 0.542 MHz. All rows are met.

The bank's devices are now whole numbers of fingers in the schematic too, so layout and schematic
agree exactly. The thinnest margins are the floor at ff, 125 °C, 1.71 V (4.7%) and the overlap at
the crossings (0.22 points).
