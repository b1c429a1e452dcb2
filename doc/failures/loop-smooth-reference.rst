Reference source without breakpoints
====================================

The closed-loop runs take about 18% more time points than their 50 ps step needs, because the
reference pulse source sets a breakpoint at each of its four corners a period and ngspice cuts its
step after every breakpoint. The reference was replaced by a behavioural source with tanh-shaped
edges of the same slope at mid-rail, which sets no breakpoints. The alignment run then took 1,243 time
points instead of 1,466, and the transistor run at tt 6,635 instead of 7,847.

The first comparison moved by more than its figures allow. The lag seen at the PFD came out at 479.2 ps
instead of 505.5 ps and the net up pulse's error at 2.19% instead of -1.77%, and the feedback
divider's delay read in the alignment run moved from 570.6 ps to 588.9 ps, though its path does not
see the reference. The short steps after each reference edge also sample the dividers' and the PFD's
edges, and at a 50 ps step the crossings between samples are read up to about 20 ps off. The
reference stays a pulse source.
