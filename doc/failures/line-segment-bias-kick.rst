Steps slow across the switched line segments
============================================

The line testbench at m = 3 and k = 20 (tt, no mismatch) gave steps of 507.8 and 511.9 ps at the two steps that cross into segments b and c, against about 499 ps elsewhere, a spread of 15.9 ps.
Segments b and c take vbn and vbc through transmission gates, so behind each gate the bias net held only its 20 fF of wire and the tail and converter gates.
As the edge passed, the segment's own tails and converters kicked that net, and the converters in segments b and c slowed by 8 to 12 ps.
A MIM plate on each switched net brought the spread to 4.2 ps, and four plates on each switched net and on vbc brought it to 0.62 ps at m = 1, 1.16 ps at m = 2 and 1.26 ps at m = 3.
The shared vbn has no plate, because its pole sets the bias bandwidth from vctrl that the loop needs.
