Slow vbp at the fast, hot crossing
==================================

The crossing runs (commit f0208c4, drawn cells extracted) gave 13.23 MHz from vctrl at ff, 125 °C, 1.71 V, res low, cap low, against the 15 MHz of the bias bandwidth row.
A hand run of the bias AC testbench on commit 5f557a1 (layout) shows that the miss is vbp in band 7 and not the tail current.

.. list-table:: Bias AC testbench at ff, 125 °C, 1.71 V, commit 5f557a1, layout
   :header-rows: 1

   * - Band
     - Tail current (MHz)
     - vbp (MHz)
   * - 0
     - 23.99
     - 17.77
   * - 7
     - 27.70
     - 13.23

Cause
-----

vbp follows vctrl through the replica loop, so its bandwidth is about the amplifier pair's gm, times the replica's gain from vbp to rep, over the gate load of vbp.
A DC operating point of the schematic in band 7 at vctrl 0.85 V and ff, 125 °C, 1.71 V shows all three working against it.
The W=40 pair ran at 40 µA a side with 0.31 mS and needed 0.42 V of Vgs over rep (1.02 V), which left the amplifier's tail 0.27 V, under its Vdsat of 0.37 V.
The replica's vbp load carries 536 µA there with 0.66 V across it, below its Vdsat of 0.89 V, so its output conductance (0.45 mS) and the diode (0.18 mS) hold the replica's gain near 1.1.
The wiring on vbn is not the cause. With 20 fF instead of the drawn ring's 51 fF the same run still gives 13.23 MHz, and with every wiring capacitance of the extracted bias removed it gives 13.73 MHz.
The rest of the gap to the schematic's 15.87 MHz comes from the devices as drawn.

Sizes tried on the schematic
----------------------------

Hand runs of the bias AC testbench on the schematic of commit 5f557a1, with the amplifier's sizes edited, gave the following for vbp in band 7 at ff, 125 °C, 1.71 V.

.. list-table::
   :header-rows: 1

   * - Amplifier
     - vbp, band 7 (MHz)
   * - Tail W=32, pair W=40 L=1 (commit 5f557a1)
     - 15.87
   * - Tail W=48
     - 18.87
   * - Tail W=64
     - 20.89
   * - Pair W=40 L=0.5
     - 18.94
   * - Pair W=80
     - 21.65
   * - Tail W=48, pair W=80
     - 26.06
   * - Tail W=64, pair W=80
     - 28.65

The wider pair alone gains gm at the same current and leaves the tail more headroom, so it costs no power.
On the extraction of commit 5f557a1 with the amplifier's finger counts scaled, it gave 17.90 MHz, and with the W=48 tail as well 21.20 MHz, so the tail was widened too, for margin over 18 MHz on the drawn cell.
None of these runs, nor any run below, showed peaking in either response.

Attempt 1, kept
---------------

The amplifier pair is now W=80 (32 fingers of 5 µm, A A B B B B A A twice), its tail W=48 (20 fingers of 2.4 µm, the same footprint as before), and the mirror W=12 L=2 (8 fingers of 3 µm).
The mirror grew with the tail. With the new pair and tail on the W=8 mirror, amo was left 0.28 V against a Vdsat of 0.35 V at vctrl 1.35 V in band 7 at ss_hot, and the band ceiling there fell by 2.7 MHz (hand runs on the extraction of commit 5f557a1 with the amplifier's finger counts scaled, where the W=12 mirror lost 0.8 MHz).
The wider pair pushed the replica loads, pvbc and lowd 20.6 µm east, and the first build failed DRC (metal2 spacing) where one of the bank's vdd straps met pvbc's source tie on the core rail.
That strap now lands over the amplifier pair.
The drawn-cell sign-off run of commit 28f4690 passes DRC, LVS and the ring's row (band ceiling 683.73 MHz at ss_hot).

.. list-table:: Bias AC testbench, least of bands 0 and 7, hand runs, layout
   :header-rows: 1

   * - Corner or crossing
     - Commit 5f557a1 (MHz)
     - Commit 28f4690 (MHz)
     - Binding response
   * - tt
     - 20.73
     - 28.14
     - tail current, band 0
   * - ss_hot
     - 17.32
     - 22.18
     - tail current, band 0
   * - ff_cold
     - 24.37
     - 35.15
     - tail current, band 0
   * - ss, −40 °C
     - 23.28
     - 29.34
     - tail current, band 0
   * - ff, 125 °C, 1.71 V
     - 13.23
     - 21.24
     - vbp, band 7
   * - ss, 125 °C, res low
     - 16.92
     - 25.60
     - vbp, band 7
   * - ff, −40 °C, res high
     - 19.73
     - 28.91
     - vbp, band 0

The other rows were rerun by hand on the layout of both commits.

.. list-table::
   :header-rows: 1

   * - Row
     - Commit 5f557a1
     - Commit 28f4690
   * - Ring at tt: floor, ceiling, overlap
     - 240.58 MHz, 884.09 MHz, 8.41%
     - 240.50 MHz, 883.63 MHz, 8.34%
   * - Ring at ss_hot
     - 213.04 MHz, 684.18 MHz, 7.14%
     - 213.10 MHz, 683.73 MHz, 7.11%
   * - Ring at ff_cold
     - 283.23 MHz, 1114.64 MHz, 9.09%
     - 283.03 MHz, 1115.61 MHz, 9.21%
   * - Ring at ff, 125 °C, 1.71 V
     - 297.93 MHz, 811.79 MHz, 5.22%
     - 298.16 MHz, 811.47 MHz, 5.21%
   * - Ring at ss, 125 °C, res low
     - 260.24 MHz, 722.73 MHz, 5.77%
     - 260.22 MHz, 722.72 MHz, 5.63%
   * - Replica at tt: low gap, diode share
     - 0.46 mV, 0.387
     - 0.22 mV, 0.387
   * - Bias supply current at tt, band 0, vctrl 1.045 V (DC operating point of the bias alone)
     - 647 µA
     - 685 µA
   * - Loop model at ff, 125 °C, 1.71 V: phase margin, bandwidth
     - 56.86°, 0.575 to 0.762 MHz
     - 56.89°, 0.575 to 0.755 MHz
   * - Loop model at ss, 125 °C, res low: phase margin, bandwidth
     - 55.74°, 0.557 to 0.864 MHz
     - 55.77°, 0.557 to 0.865 MHz

The bias draws 38 µA more, about 0.07 mW, which puts the closed loop near 15.12 mW at tt against the 15.051 mW of the sign-off run of commit 55a83ab (layout).
The loop testbench was not run on this commit.
The ring's overlap at ss, 125 °C, res low fell by 0.14 points, from band 5's top moving 0.55 MHz, which is within the 0.24% to which the ring testbench reads its points.

The phase margin hardly moved, because the loop model fits its bias pole to the tail current's phase only.
That phase-equivalent pole is 15.5 MHz in band 0 at ff, 125 °C, 1.71 V on both commits, about 2.1° at the 0.575 MHz crossover, so the bias does not set the thin margin there.
vbp does not enter the model.
The model's lock time at ff, 125 °C, 1.71 V went from 6.848 to 7.245 µs (limit 10 µs) at k = 4, whose loop parameters moved by under 0.1%.
