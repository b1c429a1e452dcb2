Divider miscount under looser Newton tolerances
===============================================

To cut the divider testbench's time, its reference divider decks were run with ``.option abstol=1e-10 vntol=1e-4 reltol=3e-3`` and a largest step of an eighth of the input period, in place of the kit's tolerances and a twenty-fifth.
In that run (testbench dividers at tt, power-up seed 1, schematic) the reference divider at k = 20 and 50 MHz counted 18 input edges in its second whole output period, with output edges after input edges 23, 43, 61 and 81, so the testbench reported ``ref_div_errors_50mhz = 1``.
The testbench of commit 7e61479, with the kit's tolerances, counts 20 in every period from the same power-up state at tt, ss_hot and ff_cold.

Decks of that instance alone, at tt, separated the settings:

.. list-table::
   :header-rows: 1

   * - Tolerances
     - Largest step
     - Device bypass
     - Output edges after input edges
   * - kit's
     - period / 8
     - on
     - 23, 43, 63, 83
   * - reltol 3e-3, vntol 1e-4, abstol 1e-10
     - period / 8
     - off
     - 23, 43, 57, 77
   * - reltol 3e-3, vntol 1e-4
     - period / 8
     - on
     - 23, 43, 61, 81
   * - reltol 3e-3, vntol 1e-4, abstol 1e-10
     - period / 25
     - on
     - 23, 43, 63, 83
   * - kit's
     - period / 25
     - on
     - 23, 43, 63, 83

The divider holds its count on the dynamic nodes of its TSPC flip-flops for half an input period, 10 ns at 50 MHz.
With the looser relative tolerance and steps of 2.5 ns, the error accepted at each step on a held node most likely builds up over the hold until a count bit flips.
The low end of the input range tests exactly that hold, so a count is not free of the simulator's tolerances.

Every deck of the testbench now keeps the kit's tolerances and a twenty-fifth of the input period as its largest step.
The saving comes from the length of each run, from KLU and from device bypass, which together moved the output edges by under 0.1 ps against the same decks without them.
