Step spread at the segment boundaries and the ends of the line
===============================================================

The line testbench at tt without mismatch gave a spread of the nine steps of 1.274 ps at m = 2 and 1.311 ps at m = 3 on commit 79446c7 (schematic), against the 1 ps of the specification's rows.
Splitting every tap into the cells' part and what the converter adds showed four causes, each checked by a run on a copy of the netlist with 10 nF on the nets named below.
Those capacitors are a diagnostic only and are not in the design.

1. While the edge runs through a segment, its tails hold that segment's vbn about 0.6 mV low and its converters hold vbc about 0.07 mV low, and the dip moves on with the edge.
   Each segment took its bias through a gate of w=1, so the cells of segment b ran 0.2 ps slower than those of segment a, and converter 10 switched 0.5 ps early, because the converters of segment b no longer pulled its vbc.
   With 10 nF on every segment net the jump and converter 10's shift were gone.
2. Converter 0 switched 0.5 ps early at every m, also with every bias net held.
   After the launch cell and two lead cells, node 0 still carried a trace of the receiver's full-swing edge, 0.65 mV in common mode at the crossing.
3. At m = 2 node 18 was followed by one running cell and then the off cell 20, so it settled more slowly after its crossing and converter 18 switched 0.45 ps late.
4. The cell delay rises along the line by about 0.012 ps a cell at m = 2 and 3.
   The line's edge pulls vbp about 2 mV down as it enters, and the replica amplifier brings vbp back by about 0.8 mV during the flight.
   With 10 nF on vbp as well, the cells were flat within 0.03 ps.

Segments b and c now hang off segment a through joints of four w=100 transmission gates each, about 8 ohm, for vbn and for vbc.
With a joint of w=40 the next segment's vbn still fell twice as far as the dip it took over, and its first two cells ran 0.3 ps slow.
Segment b runs to cell 20, so two running cells follow node 18 at m = 2.
This costs one cell and one converter at m = 2 only.

Converter 0 was left as it is.
A third lead cell placed node 0 one cell further from the receiver and brought the spread to 0.456 ps at m = 1 and 0.485 ps at m = 2 (commit 16e0acd).
That cell and its converter would run at every setting and draw about 0.35 mA, estimated from the per-block currents of the last sign-off run, while the power at the 200 ps setting already stands at 15.555 mW against the plan's 15.5 mW.
So the line keeps two lead cells, and converter 0 still makes the first step about 0.5 ps long.

The end cell runs fast into its light load and slows the cell before it, cell 27, by 0.4 to 0.55 ps.
At tt converter 27 switched 0.55 ps early and nearly cancelled that in the last step at m = 3, with a spread of 0.606 ps (commit 928f6ad), but at ff_cold it did not, and the spread was 1.099 ps there (commit 16b65a4, the same netlist), against 1.418 ps on commit 79446c7.
A second end cell moves the slow cell to cell 28, which no trigger taps.

With the joints, segment b through cell 20 and two end cells, the line testbench without mismatch gives a spread of 0.714 ps at m = 2 and 0.731 ps at m = 3 at tt, and 0.578 and 0.649 ps at m = 3 at ss_hot and ff_cold (netlist of commit 977c3fd, schematic).
At m = 2 the first step is the longest, from converter 0, and the rise along the line adds about 0.36 ps from the second step to the last.
At m = 1 the joints are off, and the spread is 0.710 ps against 0.715 ps before, with the line cell delay 0.001 ps from the ring's against 0.003 ps before (tt, commits 977c3fd and 79446c7).
The rise along the line (cause 4) is most of what remains at m = 3, and it was not mended.
vbp is the replica amplifier's output and holds the pole that the bias bandwidth rests on, so a plate on it, directly or behind a gate, would slow the ring's bias.
The second end cell adds two load gates to vbp.
