Replica diode share low at the slow crossings
=============================================

The replica sets the low level of every cell to the low-level reference, a load diode of W = 1 (lowd)
carrying the current that lows sinks. A cell's diode then carries about six times that current at the
low level, and the vbp device carries the rest of the tail current. The replica testbench holds the
diode's share of the load current in a settled cell at the 200 ps setting, 0.35 to 0.65 (finding R1).
The crossing runs (commit f0208c4) gave 0.147 at ss, −40 °C, 1.71 V, res high and 0.296 at ss, 125 °C,
1.71 V, res low. Hand runs of the replica testbench on commit 3a2c536 (layout) give the same.

.. list-table:: Replica testbench, commit 3a2c536, layout
   :header-rows: 1

   * - Corner or crossing
     - Band, vctrl
     - Tail (µA)
     - Swing (V)
     - Diode share
   * - tt
     - 0, 1.045 V
     - 311.4
     - 0.823
     - 0.387
   * - ss_hot
     - 1, 0.957 V
     - 320.6
     - 0.761
     - 0.289
   * - ff_cold
     - 0, 0.684 V
     - 314.6
     - 0.856
     - 0.512
   * - ss, −40 °C, 1.71 V, res high
     - 0, 1.132 V
     - 244.7
     - 0.759
     - 0.148
   * - ff, 125 °C, 1.71 V, res low
     - 0, 0.643 V
     - 303.2
     - 0.697
     - 0.428
   * - ss, 125 °C, 1.71 V, res low
     - 0, 0.959 V
     - 329.5
     - 0.775
     - 0.296
   * - ff, −40 °C, 1.89 V, res high
     - 0, 1.062 V
     - 287.1
     - 0.804
     - 0.452

Cause
-----

A DC operating point of the extracted bias alone in band 0 at vctrl 0.85 V shows lows carrying
20.8 µA at tt, 8.3 µA at ss, −40 °C and 17.2 µA at ss, 125 °C, res low.
lows mirrors nref through refb, and nref is not at the reference current.
refa sits at 1.55 to 1.65 V at all three points, so pref is out of saturation, and nref carries
17.6 µA at tt and 7.3 µA at ss, −40 °C while nfol carries 23.7 and 21.6 µA.
At ss, −40 °C the low-level reference therefore sets a swing of only 0.76 V, little above the lvt
threshold there, and the diode carries 36 µA of a 245 µA tail.
At ss, 125 °C, res low the 312.5 MHz point needs 330 µA, and the diode's 97 µA is 0.296 of it.

The share can only rise with the swing, since the diode's current at the low level is set by the
swing and the tail then follows the swing at a given frequency.

Attempts
--------

Each attempt fed lows from vbc, the converter's bias diode, which carries the pgate mirror's current
(nfol's, 21.6 to 25.9 µA over the three points) and does not collapse at −40 °C.
Every figure is from hand runs on the merged extraction of commit 3a2c536 with lows edited in it
(layout, devices edited, the cell not redrawn).
For attempt 1 at ss, −40 °C and for attempts 2 and 3, the replica testbench's search points were
moved to 0.8 and 1.2 V, with four more periods a run, because band 0 no longer reaches 312.5 MHz at
ss, −40 °C with the wider swing.

1. lows as one finger of W = 4, L = 1 on vbc, the same as nvbc (24.4 µA at tt).
   The share is 0.429 at tt (band 0, 1.194 V, swing 0.865 V, tail 330.1 µA), 0.335 at ss, −40 °C
   (band 2, swing 0.944 V, tail 335.9 µA) and 0.388 at ss, 125 °C, res low (band 1, swing 0.902 V).
   The ring testbench gives a ceiling of 663.91 MHz at ss_hot (683.73 before) and 674.68 MHz at ss,
   125 °C, res low (722.72).
   The loop model at ss_hot puts k = 4 at vctrl 0.857 V in band 7 with α = 0.206 /V, and its bandwidth
   falls to 0.4706 MHz, under the 0.5 MHz row.
   The same hand run on the unedited extraction gives 0.5264 MHz there (vctrl 0.719 V, α = 0.236 /V).
   Dropped, for the bandwidth at ss_hot and the share at ss, −40 °C.
2. lows as one finger of W = 5. The share is 0.483 at tt (band 1, swing 0.926 V, tail 364.5 µA), 0.387
   at ss, −40 °C (swing 0.996 V, tail 368.7 µA) and 0.445 at ss, 125 °C, res low.
   The ceiling at ss_hot falls to 635.22 MHz, the overlap at ff, 125 °C, 1.71 V to 5.17%, and at
   ss, −40 °C the ring testbench stops because band 0 at 0.5 V runs too slowly for its runs.
   The loop model at ss_hot locks 16 of the 17 settings, with a least bandwidth of 0.3843 MHz.
   Dropped.
3. lows as one finger of W = 4.5, first alone and then with the band unit (ngmm) 10% wider to bring
   the top of ss_hot back. Alone, the share is 0.457 at tt (tail 348.2 µA), 0.361 at ss, −40 °C
   (swing 0.971 V) and 0.418 at ss, 125 °C, res low (swing 0.945 V), with a ceiling of 649.42 MHz at
   ss_hot. At ss, −40 °C band 0 runs at about 132 MHz at 0.5 V against 225.66 MHz before, and the
   ring testbench stops there as in attempt 2.
   With the wider band unit the ceiling at ss_hot is only 671.09 MHz, since the top of band 7 follows
   its current weakly, and the overlap at ff, 125 °C, 1.71 V falls to 4.93%.
   The loop model at ss_hot then gives 0.4728 MHz at k = 4 (vctrl 0.769 V, α = 0.208 /V).
   Dropped.

Result
------

The share cannot be brought into 0.35 to 0.65 at both crossings from the bias's low-level reference
without losing a row.
At ss, −40 °C the swing must grow from 0.76 to about 0.97 V, and the same current source at 125 °C
slows band 7 at ss_hot, where k = 4 locks near its top, so the loop bandwidth there falls under
0.5 MHz. A wider band unit cannot buy the top back, because the overlap at ff, 125 °C, 1.71 V goes
first.
The wider swing also raises the tail at the 200 ps setting at tt from 311.4 µA to 330.1, 348.2 and
364.5 µA (W = 4, 4.5 and 5), about 0.7 to 2.0 mW over the 21 cells that run, which the 18 mW row
would still hold.
A wider cell diode would raise the share at the same swing, but the diode was narrowed from W = 7 to 6
so that the top bands keep rising at ss, 125 °C, res low (failure note "Top bands saturating at 125 C
and 1.71 V").
A low-level reference that widens the swing only in the bands that hold 312.5 MHz, with the band
weights refitted around it, has not been tried.
The item stays listed.

The reference loop's state is recorded here because it sets the low-level current.
With refa near the supply, pref is in triode and carries only what nref sinks at refb, which is the
condition that the failure note "Reference current set by the supply instead of a threshold"
describes. The reference current (nfol) still stays within 21.6 to 25.9 µA over the three points,
and the band currents follow nfol through pgate, so only lows, the one mirror on refb, is moved by it.
