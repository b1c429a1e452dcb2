Nine-step spread over 1 ps on the extracted converter
=====================================================

With the drawn delay cell and converter in the line, the nine steps without mismatch spread by
1.176 ps at m = 1 and 1.159 ps at m = 2 at tt (clean-clone sign-off runs of commits 04234b1 and
81c9e56, layout), against 0.70 and 0.74 ps on the schematic and the project's 1 ps rows.

The cells' own steps at the line nodes spread by 0.23 ps. The extracted converter crosses 1.1745
to 1.1761 ns after its input (about 900 ps on the schematic), and its delay moves by up to 1.6 ps
along the line: the first tap's converter runs 0.95 ps faster than the next, and the delays drift by
about 0.7 ps more as the edge that each converter waits for has run six cells on. The mux and buffer
together vary by 0.34 ps from tap to tap. These are the crossing times of the nominal pass of the
line_cases bench at tt in the clean-clone sign-off run of commit 79dc30d (layout).

No fix is made here: the converter's next design (R30, R31) must decide its edge within about 50 ps
on resistively loaded nodes, which removes the slow internal node that the line's activity moves.
The two rows stand in ``signoff/pending`` with the converter's step error and duty rows.
