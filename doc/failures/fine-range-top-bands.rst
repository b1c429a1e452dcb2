Fine range of the top bands under 1.3
=====================================

Each band's tail current is its weight times the band unit, which the transconductor sets in
proportion to c + vctrl, so every band's current rises by the same ratio over the control window of
0.5 to 1.2 V. The plan asks for a fine range (frequency at 1.2 V over that at 0.5 V) of 1.3 in every
band. Band 0 follows its current almost in proportion, but the top bands do not, and the ring
testbench gives these figures on commit 3a2c536 (hand runs, layout).

.. list-table:: Ring testbench, commit 3a2c536, layout
   :header-rows: 1

   * - Corner or crossing
     - c (V)
     - Band 0
     - Band 7
     - Least overlap
   * - tt
     - 1.31
     - 1.386
     - 1.197
     - 8.34%
   * - ss_hot
     - 1.57
     - 1.338
     - 1.162
     - 7.11%
   * - ff_cold
     - 1.23
     - 1.405
     - 1.211
     - 9.21%
   * - ss, −40 °C, 1.71 V, res high
     - 1.22
     - 1.406
     - 1.222
     - 10.15%
   * - ff, 125 °C, 1.71 V, res low
     - 2.36
     - 1.245
     - 1.129
     - 5.21%
   * - ss, 125 °C, 1.71 V, res low
     - 1.79
     - 1.305
     - 1.109
     - 5.63%
   * - ff, −40 °C, 1.89 V, res high
     - 1.14
     - 1.426
     - 1.229
     - 10.03%

At ff, 125 °C, 1.71 V band 0 also falls short of 1.3, because c is largest there.
The same shortfall holds the logic testbench's start 11% slow at k = 4 at ss_hot, since the top bands
reach only 7.9% above the preset voltage inside the window (failure note "A start 11% slow at k = 4 does not lock within eight windows at ss_hot").

Cause
-----

A DC operating point of the extracted bias alone in band 7 at ss, 125 °C, res low shows the bank's
current rising from 527 to 697 µA (1.32 times) between vctrl 0.5 and 1.2 V, while the replica's tail
rises only from 482 to 584 µA (1.21 times).
The replica's input device, its gate at the 1.71 V supply, needs about 1.38 V of gate drive at
584 µA, which leaves the tail node at 0.33 V and the tail in triode. The cell's pair is the same
device on the same tail. At ss_hot the same operating point gives 1.35 and 1.29 times.
Above that, the cell's frequency follows its own tail current with an exponent of about 0.5 at the
top of band 7, where the load carries over 1 mA at a fixed swing, so band 7 follows the bank's current
with an exponent of about 0.37.

Attempts
--------

Every figure is from hand runs on the merged extraction of commit 3a2c536 with the named devices
edited in it (layout, devices edited, no cell redrawn).

1. A wider swing, from the low-level reference fed by vbc (the attempts of the failure note "Replica
   diode share low at the slow crossings"). The least fine range at ss_hot went from 1.162 to 1.165,
   1.167 and 1.165 with lows at W = 4, 5 and 4.5, and at ss, 125 °C, res low from 1.109 to 1.117
   and 1.118 (W = 4 and 5). The wider swing lowers the replica's tail node further (0.327 to
   0.286 V in band 7 at 1.2 V, ss, 125 °C, res low, W = 5), so the tail follows the bank less.
   Dropped, as in that note, for the loop bandwidth at ss_hot.
2. A larger Gm, rgm shortened from l = 124 to 82.7 µm, which lowers c at ss, 125 °C, res low from
   1.79 to 0.97 V. The fine ranges there became 1.475 in band 0 and 1.167 in band 7 (overlap 12.16%,
   floor 239.10 MHz, ceiling 729.73 MHz). The loop model at ff_cold then gives bandwidths of 1.317
   to 2.267 MHz over the 17 settings, against the 1.5 MHz row (1.443 MHz least margin before).
   Dropped.
3. An lvt input pair in every ring cell and in the replica (model swapped on the extraction, as an
   estimate of what the cell would gain). At ss, 125 °C, res low band 7's fine range became 1.126
   and band 0's 1.314, with the ceiling rising to 776.54 MHz and the overlap to 6.45%. The tail's
   headroom is therefore a small part of the loss, and the cell's own compression at the top
   remains. Dropped, since it changes the delay cell and gains little.

Result
------

The top bands cannot reach 1.3 from the bias without losing a row.
With band 7 following the bank's current at an exponent of about 0.37 at ss, 125 °C, res low, 1.3
would need a current ratio near 2.0 across the window, which means c near 0.2 V.
Band 0's fine range would then be near 1.9 and its gain at the preset voltage about two and a half
times the present, well past
the bandwidth row at ff_cold, which attempt 2 already breaks at c = 0.97 V.
A gain that grows with the band, a second transconductor share that feeds only the top bands, would
leave band 0's gain alone. It would need its own mirror in the bank and new band weights, and has not
been tried.
The item stays listed.
