Steps slow across the switched line segments
============================================

The line testbench at m = 3 and k = 20 (tt, no mismatch) gave steps of 507.8 and 511.9 ps at the two steps that cross into segments b and c, against about 499 ps elsewhere, a spread of 15.9 ps.
Segments b and c take vbn and vbc through transmission gates, so behind each gate the bias net held only its 20 fF of wire and the tail and converter gates.
As the edge passed, the segment's own tails and converters kicked that net, and the converters in segments b and c slowed by 8 to 12 ps.
A MIM plate on each switched net brought the spread to 4.2 ps, and four plates on each switched net and on vbc brought it to 0.62 ps at m = 1, 1.16 ps at m = 2 and 1.26 ps at m = 3.
The shared vbn has no plate, because its pole sets the bias bandwidth from vctrl that the loop needs.

The spread left at m = 2 and 3 came from segment a, whose cells still took the shared vbn directly, while segments b and c sat behind their gates and plates.
In the nominal line testbench runs at tt the cells and the converters each added about 0.35 ps to one step at m = 2 and 0.7 ps at m = 3, both near the boundary of segments a and b.
Segment a and the lead cells now take vbn through an always-on gate with four plates of their own, and the nominal spread of the nine steps is 0.52, 0.77 and 0.89 ps at m = 1, 2 and 3, against 0.70, 1.15 and 1.20 ps before (line testbench, tt, no mismatch, run from the design of this change with the bench of commit bb76496).
