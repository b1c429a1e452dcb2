Extracted cells three times slower to simulate
==============================================

With the drawn delay cell, converter and bias in place of their schematics, the ring bench at ss_hot
took 166 s of CPU where the schematic cells had taken 52 to 75 s, with the ring still a schematic
level. At that rate the line and loop decks, which hold 32 line cells and the ring, would have put the
CI run well past its 200 core-minutes.

Magic gives every finger of a device as a transistor of its own. The delay cell's seven devices
extracted as 40 transistors and the bias's 106 as 747 (its band bank alone has 365 fingers), and the
coupling capacitors were not the cost.

The benches now simulate the extraction with like parallel fingers merged
(`python3 -m irota.extraction`, run by `make extraction`). Fingers on the same four nets with the same
size and the same drain and source geometry become one device with m and mult set to their count:
ngspice multiplies a kit device by m, and the kit's mismatch term scales with mult as it does with
the area. Every capacitor is kept. The delay cell became 14 devices and the bias 152. The same ring
bench at ss_hot gave the same figures to the last printed digit (band ceiling 648.28 MHz, floor
191.27 MHz, overlap 7.24%) in 49 s of CPU.
