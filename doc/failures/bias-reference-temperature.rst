Reference current rising with temperature
=========================================

The ring testbench at the crossings of the specification's ranges gave a band 0 floor from 178.2 MHz (ss, -40 C, 1.71 V, res high) to 468.8 MHz (ff, 125 C, 1.71 V, res low), and a DC operating point of the bias at band 0 and vctrl 0.5 V gave tail currents of 164 uA and 517 uA at those points.
The reference was Vgs(nref) - Vgs(nwide) over rref, a current proportional to absolute temperature (13.8 uA at ss, -40 C against 30.6 uA at ff, 125 C, res low), and rref and rgm were res_xhigh_po, whose temperature coefficient ngspice drops.
Two further effects added to the spread at 125 C: the lvt band switches that are off leaked about 120 uA into vbn at ff, and c = I0/Gm reached 4.66 V at ff, 125 C, res low.

The reference now sums that PTAT share with Vgs(nref) over rvgs, a share that falls with temperature, in a ratio that keeps the reference near 23 uA (19.5 uA at ss_hot, 28.6 uA at ff_cold, 23.7 uA at tt).
rref, rvgs and rgm are res_high_po of one width, whose coefficient ngspice applies, so I0/Gm is set by a ratio of like resistors.
The band switches are standard-threshold pfet_01v8.
With these changes the DC operating point gives band 0 tail currents of 236 to 325 uA at vctrl 0.5 V over the corners and crossings, and the ring testbench gives band 0 floors of 233 to 300 MHz (schematic, commit 80a9582), so the remaining spread is mostly the resistor corner.
