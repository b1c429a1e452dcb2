Line cells 4 ps faster than the ring's with the hop taken to ground
===================================================================

The first line bench on the extracted cells gave each line node the ring's mean hop, 4.19 fF, as one
capacitor to ground. At tt the line cell then ran at 195.95 ps against the ring's 200 ps, a gap of
4.05 ps against the 0.5 ps of the line_cell_gap row, and the loop's mean step fell to 195.5 ps
(line_cases and loop benches at tt, signoff sim).

Of the hop's 4.19 fF, 2.52 fF joins a ring node to its partner (p_i to n_i): the two wires of a hop
run side by side, 0.9 um apart, on their way round. The two nodes swing apart, so that coupling loads
each of them at about twice its value, where a capacitor to ground counts once. The missing 2.5 fF
at 1.6 ps per fF is the 4 ps.

The line now takes the hop in two parts that the benches read from the ring's extraction:
line_hop_pair between each node and its partner, and the rest, line_hop_ground, to ground
(``irota.extraction.hop_pair``). The same bench then gave a gap of 0.05 ps and a mean step of
200.06 ps.
