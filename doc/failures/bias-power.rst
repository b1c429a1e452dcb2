Bias current over the power budget
==================================

The closed-loop testbench at tt gave 15.555 mW in the sign-off run of commit 9b9fdd4 (schematic), over the 15.5 mW that the plan keeps for the schematic, and the bias generator took 0.832 mA of it.
A DC operating point of the bias alone at band 0 and vctrl 1.026 V, the 312.5 MHz point of the replica testbench at tt, gives 832 uA (commit 7e61479).
The half-cell replica takes 321 uA of that, because it carries a whole cell tail.
The bank and vbn diode take 161 uA, the band unit 125 uA, the replica amplifier 74 uA, the preset divider about 38 uA, and the reference, converter bias and low-level reference about 90 uA together.

The replica is now half of a cell side on a tail of half the width, so it runs at the cell's current density on half the current.
Its devices are written out in the bias generator and must stay exactly half of those in delay_cell_side.
The half-width replica sets vbp about 6 mV lower than the full one, which made the ring about 1% faster at ff, 125 C, 1.71 V in a ring run of bands 0 and 1, so the band unit (ngmm) was lowered from W=14.8 to W=14.6 to hold the crossing floor.
The replica testbench's tail_ua now reads the replica's own tail, which is half a cell's.

At the new 312.5 MHz point at tt (vctrl 1.050 V) the bias takes 664 uA in the same DC operating point, and a held cell's tail is 310 uA against 318 uA before, with the new cell loads of the note on top-band saturation (commit ff36cd8, schematic).
These currents put the closed loop near 14.9 mW at tt (0.17 mA less in the bias and about 0.18 mA less in the 21 cells that run).
The loop testbench was not run on this commit, so the power figure stays at 15.555 mW until it is.
The bias bandwidth did not suffer. The bias AC testbench gives 26.5 MHz at tt, 22.8 MHz at ss_hot and 29.9 MHz at ff_cold, against 23.7, 19.7 and 26.3 MHz before (commits ff36cd8 and 7e61479).
A power-up transient of the bias alone (supply ramped in 1 us, commit ff36cd8) releases the start-up node to under 5 mV and settles the replica within 9 mV of its reference at tt and ss, -40 C in band 0 and at ss_hot and ff, 125 C, 1.71 V in band 7.
