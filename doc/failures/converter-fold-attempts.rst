Converter redesign towards 150 ps and 0.7 ps, four attempts
===========================================================

The plan asks for a converter whose output crosses within 150 ps of its differential input crossing, with a spread (σ) of that delay of 0.7 ps or less at every corner, no slow internal node, no small lvt PMOS in the current path and about 60 µA or less.
Four redesigns were tried and none came near, so the folded converter in ``spice/converter.spice`` stays.

How the attempts were measured
------------------------------

Each attempt was run in a study deck that drives 16 copies of the converter, each with its three tap-mux input loads and 9 fF of tap wire, from the waveforms of line node 8 that the line testbench recorded at tt with seed 1 at the 200 ps setting.
The mismatch models were on (tt, seed 1), so the 16 copies give the spread of the delay from the differential crossing to the output crossing.
All figures are from the schematic.
At that node's crossing the rising side moves at 0.63 mV/ps and the falling side at 2.6 mV/ps, so the differential slope is 3.2 mV/ps, or 0.31 ps for each millivolt of input offset.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Delay, rising and falling input
     - σ of the delay
     - Supply current
   * - Present design
     - NMOS pair into lvt PMOS diodes, lvt mirrors, NMOS fold mirror, inverter
     - 1103 and 883 ps
     - 21.2 and 33.5 ps
     - 17.5 µA static
   * - 4
     - The present design with a 4 µA sink on each lvt diode, so that no diode runs dry
     - 749 and 746 ps
     - 25.5 and 25.3 ps
     - 47 µA
   * - 5
     - Pair folded on one side through a PMOS cascode into a fixed sink, and an inverter with
       feedback resistor (transimpedance stage) on the folded node
     - 1311 and 1830 ps (one copy)
     - not run
     - 63 µA
   * - 6
     - Pair folded on both sides (PMOS current sources, cascodes with the gate at ground), NMOS mirror,
       transimpedance stage; tail of one and two vbc units
     - 911 and 853 ps; 605 and 633 ps
     - 73 and 30 ps; 28 and 16 ps
     - 48 µA; 93 µA
   * - 7
     - As 6, with the output node held to the mirror diode by a 10 kΩ resistor instead of the
       transimpedance stage, tail of two vbc units
     - 393 and 836 ps
     - 74 and 117 ps
     - 104 µA

A fifth stage, a current-starved inverter as the transimpedance amplifier, was stopped at its DC sweep: with 12 µA in the inverter against ±18 µA of signal current, the folded node swung by 1.5 V instead of being held.

Causes found
------------

In the present design the lvt diode of the side that is switched off carries no current, and the rising input couples its node up to 1.99 V, above the supply.
The pair current then has to pull that node back down to the diode's threshold before any mirror conducts, which takes about 400 ps, and the fold diode and the output node (mid) each wait in the same way.
The keep-alive sinks of attempt 4 removed the first wait but doubled the mirror currents, and the lvt mirrors, whose threshold spread is about 10.9 mV·µm, still set the spread.

Attempts 5 to 7 compare the pair's current with a fixed current or fold it into nodes that rest at a rail.
Because the falling side of a line node moves four times faster than the rising side, the common mode of the pair dips by about 0.2 V at the crossing, and the 18 µA tail spends its current on the tail node's capacitance, so the pair current collapses just when the decision is made.
A comparison of one side against a fixed current is then late and spread, and only a readout of the difference of the two drain currents keeps the crossing.
Every folded or mirrored node that rests at a rail must then slew back with the 18 to 36 µA of the stage, which gives 300 to 800 ps and turns each percent of mirror error into several picoseconds.
A transimpedance stage holds that node near its trip point only if its inverter carries about as much current as the signal, which puts the converter at 70 to 110 µA, and the fold's PMOS current sources must carry at least 1.25 times the tail to keep the cascodes on.

Bound from the input pair (the design review, R24)
--------------------------------------------------

The converter's input pair is w = 10, l = 0.5 (5 µm² a device).
With the kit's nfet_01v8 mismatch of about 3.4 mV·µm, raised about 1.2 times at l = 0.5, the pair's offset is about 2.6 mV, or 0.8 ps at 3.2 mV/ps, so the pair alone already exceeds the 0.7 ps budget.
Bringing it to 0.5 ps needs about 2.6 times the area.
In the study deck of the line, a w = 12, l = 1 pair (12 µm²) in place of the present one raised the cell delay at a fixed bias from 197 to 251 ps, so each added square micrometre of converter gate costs about 4% of the cell current for the same delay, about 0.26 mA or 0.47 mW at typical over the 21 cells that run at the 200 ps setting.
The 8 µm² that the 0.5 ps pair needs would add about 3.8 mW to today's 15.66 mW, past both the schematic's 15.5 mW and the specification's 18 mW.
Because σ² times the added node capacitance is fixed for a device, a 0.7 ps converter with an NMOS input pair does not fit the power budget, whatever follows the pair, and the converter row stays open with this bound.

What remains open
-----------------

An NMOS source follower on each input should load the node with roughly a fifth of a pair device's capacitance for the same threshold spread, because its source follows its gate (an estimate from a follower gain near 0.8, not simulated), so it is the input most likely to meet the spread within the node budget.
It needs a sink that can follow the falling side of a node, about 25 µA a side for 10 fF at 2.6 mV/ps at the 200 ps setting and about twice that at 625 MHz, which is the converter current of the earlier follower attempt, and it still needs a stage after it that compares the two shifted levels without a slow node.
