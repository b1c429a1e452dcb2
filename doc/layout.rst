Drawn cells
===========

The ring, its replica-bias generator, the delay cell and the converter are drawn in Magic from the
kit's device generators, one short Tcl script a cell under ``layout/``. ``make layout`` builds
``build/layout/CELL.gds`` from each script, and ``make extraction`` extracts each cell through
``signoff extract`` (capacitance only) and merges its like parallel fingers for the benches
(``python3 -m irota.extraction``). No GDS, Magic database or extracted netlist is committed. Every
bench that uses these cells simulates their extraction, in sign-off and in hand runs alike, and the
configuration ``signoff/ring.toml`` holds their DRC (the kit's KLayout deck and Magic's full rules),
LVS against ``spice/`` and one row on the extracted ring alone (band 7 at ss_hot).

.. image:: layout_ring.png

Cells
-----

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (µm)
     - Contents
   * - delay_cell
     - 9.48 × 20.69
     - Tail of 10 fingers of 4 µm under the input pair, one common-centroid row of 10 fingers of
       4.25 µm laid out dummy A A B B B B A A dummy, and the loads as mirror images: both vbp loads in
       one row of 4 fingers of 3.5 µm a side around a shared vdd column, each diode 2 fingers of 3 µm.
       The output drains carry no metal1 beyond their contacts, so each output wires 4.9 fF.
   * - converter
     - 6.65 × 20.69
     - Input pair side by side as mirror images, diode loads, mirrors, fold and output inverter.
       Its inputs run across its full width, so a converter abutted to a delay cell's outputs passes
       them on to the next delay cell.
   * - ring
     - 92.02 × 41.38
     - Eight delay cells with their converters and tap loads, folded in two rows of four.
   * - bias
     - about 318 × 35
     - Reference, start-up, transconductor, band bank and decode, replica half cell and amplifier.

Both leaves have vss on a 0.8 µm metal1 rail along the bottom and vdd along the top, vbn and vbp
(delay cell) and vbc (converter) as full-width metal2 straps, and their signal pins on metal3 at
the same heights, so cells abut in a row. Wells and substrate ties are inside every cell.

Ring
----

Row A holds cells 0 to 3 running east and row B cells 4 to 7 running west, row B being row A
turned by 180°. Both rows are placed with their vss rails and vbn straps in the middle of the ring.
Each cell is followed by its converter and a strip of tap-mux input loads (three transmission gates,
two for ck0, whose third load is the feedback divider). Row B is offset by one strip, so the strips
of both rows line up in five columns, and every hop is drawn in one of them: a hop inside a row
loops towards the middle and back on metal4 and metal3, so that it loads its node as much as the two
hops that turn between the rows, one of which carries the crossed return.

.. list-table:: Ring ports
   :header-rows: 1

   * - Port
     - Layer
     - Place
   * - vbn, vbp, vbc
     - metal3
     - west edge, vbn on the trunk between the rows (y 20.54 to 20.84), vbp at y 10.03 to 10.37,
       vbc at y 7.63 to 7.97
   * - ck0 to ck3
     - metal3
     - bottom edge, x 23.73, 44.26, 64.79 and 85.32
   * - ck4 to ck7
     - metal3
     - top edge, x 68.79, 48.26, 27.73 and 7.20
   * - vdd
     - metal5
     - straps along the top and bottom edges, joined on metal4 at both ends
   * - vss
     - metal5
     - strap between the rows, widened over the cells

vbn reaches the eight tails from a trunk between the rows through equal branches. Feed vdd on both
straps and vss at the middle or at both ends of its strap. A hand estimate of the drawn straps'
resistance, made while drawing and not kept as a bench, put any two tails' grounds within 0.04 mV
fed so and within 0.29 mV fed from one end; no bench simulates the ring's rails with resistance.

The bias cell's vbn, vbp and vbc leave its east edge as metal3 straps (y 20.3 to 21.5, 9.7 to 10.7
and 7.3 to 8.3 with the cell's origin at its lower left), so the bias is placed west of the ring
with its origin on the ring's. These joining straps are not in either extraction.

Extraction
----------

The figures below are read from ``build/extracted/ring.merged.spice`` and ``bias.merged.spice`` as
``make extraction`` writes them at commit 79dc30d (layout), each the sum of every capacitor on the net,
to ground and to other nets.

.. list-table::
   :header-rows: 1

   * - Net
     - Wire load (fF)
   * - ring nodes p0 to p7, n0 to n7
     - 15.11 to 15.49, mean 15.26
   * - of which inside the leaves (cell output, next cell input, converter input)
     - 11.10
   * - hop, what each line node adds to its leaves (``irota.extraction.hop_load``)
     - 4.16, of which 2.51 joins the node to its partner
   * - ck1 to ck7 (three tap loads), ck0 (two)
     - 7.60, 6.10
   * - vbn, vbp, vbc in the ring
     - 109.8, 66.8, 49.0
   * - vbn, vbp, vbc in the ring outside its cells (``irota.extraction.bias_wires``)
     - 50.9, 29.3, 33.9
   * - vbn, vbp, vbc in the bias
     - 169.9, 26.9, 13.2

Magic gives every finger as a transistor of its own, which made the extracted decks about three
times slower. Like fingers (the same four nets, size and junction geometry) are merged into one
device whose m and mult are their count, which gave the same ring figures to the last printed digit
(see the failure note on extracted fingers). The line's cells are the same extracted leaves, and
every line node carries the hop (``line_hop_ground`` to ground and ``line_hop_pair`` to its partner,
which each bench reads from the ring's extraction), so line and ring nodes carry the same load. The
pair part matters: it acts at about twice its value, and taken to ground it left the line cells
4 ps faster than the ring's (line_cases bench at tt, signoff sim, layout; failure note on the line's
hop coupling). The bias bench adds the ring's bias wiring outside
its cells and the line's estimated 20 fF to vbn, vbp and vbc.

Checks
------

``signoff run signoff/ring.toml`` runs DRC and LVS on the four cells, their extraction, and the ring
bench on the extracted ring and bias. The planted fault ``tests/faults/tail_contact.patch`` leaves
one source strip of the delay cell's tail out, and LVS must catch it. ``make layout-plots`` draws
``doc/layout_ring.png`` and ``doc/layout_bias.png`` with KLayout.

.. image:: layout_bias.png
