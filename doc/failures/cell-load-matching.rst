Cell delay spread and the size of the lvt loads
===============================================

The plan budgets σ(cell) at 1.2 ps a step at the 200 ps setting and asks first for larger lvt loads, at the same W/L, to cut the spread.
A study deck of the line (receiver, launch and lead cells, then 12 to 20 line cells, each node with its converter, tap mux, trigger buffer and 10 fF of wire) ran at tt with seed 1, with vctrl held at 0.67 V in band 0.
σ(cell) is the spread of the delay between the differential crossings of adjacent nodes, for the rising edge that the triggers use, and every figure is from the schematic.

.. list-table::
   :header-rows: 1

   * - Cell
     - Line cells
     - Cell delay
     - σ(cell), rising and falling
   * - Present loads (diode w = 7 l = 0.35, vbp device w = 10 l = 0.35)
     - 20
     - 197 ps
     - 2.82 and 1.55 ps
   * - Loads of twice the area (w = 9.9 l = 0.495 and w = 14.1 l = 0.495)
     - 12
     - 227 ps
     - 2.94 and 2.19 ps
   * - Loads of four times the area (w = 14 l = 0.7 and w = 20 l = 0.7)
     - 12
     - 269 ps
     - 2.97 and 2.78 ps
   * - Present loads, tail of four times the area (w = 40 l = 1)
     - 12
     - 191 ps
     - 1.88 and 1.24 ps

With 12 to 20 cells each σ is known to about ±20%, so the larger loads gave no measurable gain, while their diode gates and drains raised the cell delay by 15% and 36% at the same bias, which the tail current would have to buy back at the 200 ps setting (about 1.0 and 2.4 mA at typical over the 21 cells that run).
The tail of four times the area cut the spread by about a third: the tail current sets the cell delay directly, and its w = 20, l = 0.5 device (about 1.1 mV of threshold spread at a gm/I near 8 /V) gives about 0.9% of current spread, near 1.8 ps a cell.
The loads therefore keep their sizes, the node capacitance is unchanged, and the tail's matching is the next step, since it sits on vbn and belongs with the bias generator.
The line testbench now prints cells_sigma_ps for every run, so the cell's share of the step error shows on its own.
