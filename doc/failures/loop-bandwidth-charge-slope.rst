Loop bandwidth over 1.5 MHz at ff_cold from the charge slope near lock
======================================================================

The first runs of the loop model, with the filter's zero resistor at 15 kohm, gave a closed-loop
bandwidth of 0.62 to 1.67 MHz over the 17 settings and three corners (model bench, schematic, hand
runs at each corner before the change, with the charge curve's 17 lags). k = 20 at ff_cold, locking in band 1 at
0.70 V where α is 0.49 /V, was at 1.67 MHz against the specification's 1.5 MHz.

The pump's net charge a comparison rises faster than its current near zero lag. At tt and code 8 the
slope of the charge curve is 15.4 µA beyond ±200 ps, but 17.7 µA between −150 and −100 ps, 21.8 µA
between −75 and −50 ps and 27.3 µA just below zero. The loop locks where a comparison's net charge is
zero, at −33 ps (ff_cold) to −91 ps (ss_hot), because the reset overlap leaves 1.0 to 1.7 fC of net up
charge at zero lag. Its small-signal gain there is 1.3 to 1.6 times the plan's 16 µA, and most at
ff_cold, whose lock point sits nearest the peak. The plan's hand check assumed the pump current alone.

The zero resistor is now 12.8 kohm (res_high_po, w = 1.41, l = 54.34), 0.85 of the pump's reference
segment in the same type and width, so Icp·R still does not move with the resistor corner. The
crossover and the bandwidth fall with R while the slew rate of acquisition, set by the pump current
over C1 + C2, stays. The model then gives 0.54 to 1.40 MHz (7% from either limit), a phase margin of
64.1° or more and a lock time of 5.5 µs or less (model bench, schematic, hand runs of commit 1628c39).
Scaling the pump's unit current by 0.9 instead gave 0.57 to 1.34 MHz but slowed acquisition, so a
start 11% slow at k = 4 no longer locked within eight windows at tt.

Linearising the charge curve near zero lag would take most of the corner spread out of the bandwidth.
The cause of the steeper slope inside the PFD and pump has not been found yet.

On the drawn and extracted ring, with the leaner delay cell and the re-centred bands, the 12.8 kohm
filter gave 0.542 to 1.502 MHz, 0.002 MHz over the limit at ff_cold with k = 16 in band 0 (model
bench, hand runs on the merged extraction). The ratio of the extremes, 2.77, still fits the
specification's 3, so the zero resistor is 4% shorter, 12.3 kohm at 0.816 of the pump's reference
segment.
