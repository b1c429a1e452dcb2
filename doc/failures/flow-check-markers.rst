NS Metal markers at two pin access vias
=======================================

The detailed router finishes irota_ctrl with 0 violations, but OpenROAD's design rule check run alone on the final database (the flow bench's final_check_markers) reports two NS Metal markers on li1.
Both are already there in the routed database, before filler cells and fill are added.

.. list-table::
   :header-rows: 1

   * - Net
     - Marker on li1 (µm)
     - Driver
   * - _0439_
     - (125.775, 93.375) to (125.895, 93.415)
     - _1363_, sky130_fd_sc_hd__nor2b_1 at (123.740, 92.480), R0, pin Y
   * - _0537_
     - (137.735, 93.375) to (137.855, 93.415)
     - _1461_, sky130_fd_sc_hd__nor2b_1 at (135.700, 92.480), R0, pin Y

Both markers sit at the same place in the same kind of cell.
The router lands an L1M1_PR_MR via on the output pin at (2.070, 0.850) in cell coordinates, so its li1 landing, a 0.17 µm square, spans 1.985 to 2.155 by 0.765 to 0.935.
The pin Y is drawn as a horizontal bar (1.235 to 2.215 by 0.725 to 0.895) and a vertical bar (2.035 to 2.215 by 0.895 to 1.850), among other rectangles.
The landing overhangs the top of the horizontal bar by 0.04 µm and overlaps the vertical bar by 0.12 by 0.04 µm, which is the marker.
The check's non-sufficient metal test takes two touching rectangles of one net and asks for an overlap whose diagonal is at least the li1 minimum width of 0.17 µm, and this overlap has 0.126 µm.
Merged, the li1 of the net is one polygon with a step of 0.05 by 0.04 µm in the inner corner between the two bars.
Every point of it lies in a drawn rectangle at least 0.17 µm on each side, so the li1 width rule holds, and an inner-corner step is not a spacing error.

Independent checks
------------------

The routed, filled GDS of the flow bench was checked with the kit's Magic deck (style drc(full), Euclidean distances) within 1 µm of each marker and over the whole block, and with the kit's KLayout deck (back-end and off-grid rules) over the whole block.
A 0.10 µm wide li1 stub was then added beside the first via in a copy of the GDS, to show that both decks see li1 at that spot.

.. list-table::
   :header-rows: 1

   * - Check
     - At _0439_
     - At _0537_
     - Whole block
   * - OpenROAD check of the final database
     - NS Metal
     - NS Metal
     - 2 markers
   * - Detailed router, last iteration
     - none
     - none
     - 0 violations
   * - Magic, drc(full)
     - no error
     - no error
     - 55 licon.8a errors, all inside the cells' own layout (48 in clkdlybuf4s15_1, 5 in a2111oi_0, 2 in buf_16), none on li1
   * - KLayout, back-end and off-grid rules
     - no error
     - no error
     - 0 errors
   * - Magic with the seeded stub
     - li.1 and li.c1
     -
     -
   * - KLayout with the seeded stub
     - li.1
     -
     -

Two edits to the final DEF, read back with the platform's LEF and checked alone over the same area, show that the markers follow how the li1 is split into rectangles and not its outline.
Neither edit was kept in the design.

.. list-table::
   :header-rows: 1

   * - Edit at both vias
     - li1 outline
     - Markers
   * - None
     - as routed
     - 2 NS Metal, as above
   * - Via moved down by 0.04 µm, so that its landing lies wholly inside the horizontal bar
     - the cell's own pin
     - 2 NS Metal, now of zero height at y = 93.375
   * - Same-net li1 patch of 0.23 by 0.21 µm over the landing and the corner (125.725 to 125.955 by 93.205 to 93.415 at _0439_)
     - as routed, since the patch adds no area
     - 0

The markers are therefore an artifact of the check and not a rule violation, and no change to the flow's configuration was tried.
The bench still prints final_check_markers as the check finds it, 2 for this placement, beside the router's count.
The run of the bench on the present configuration gave a worst setup slack of 1.282 ns and hold slack of 0.081 ns (slow corner), 2.770 and 0.152 ns at the fast corner, 0 router violations and 2 markers, and routed in 379 s (383 s for the whole bench).
Its DEF was identical to that of the run before it.

To repeat the Magic check, start ``magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc``, then ``gds read`` the final GDS, ``load irota_ctrl``, ``drc style drc(full)``, ``drc euclidean on``, set the box around the marker, and run ``drc check`` and ``drc listall why``.
For KLayout, run ``klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=6_final.gds -rd top_cell=irota_ctrl -rd report=beol.lyrdb -rd beol=true -rd offgrid=true``, which takes about 25 s on one core.
