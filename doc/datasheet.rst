Irota clocking core
===================

Irota makes the ten trigger edges of a ten-element impulse ground-penetrating radar that steers its
beam by true time delay. It runs from 1.8 V on SKY130. An integer-N charge-pump PLL locks an
eight-stage ring of differential delay cells to the 312.5 MHz reference, and the bias that sets the
ring's cell delay also drives a replica line of the same cells. Trigger i is taken from line node m·i,
so adjacent triggers are m locked cell delays apart, a step of 25k ps for a reference divider k of 4
to 20. Within the band that the search chooses at each start, the step follows the reference over
process, supply and temperature without trim. A temperature change over much of the range after the
start can take the ring beyond that band, and the loop then loses lock until relock_en or a new start
runs the search again. The sequencer ``irota_ctrl`` sets the dividers and the ring's band, calibrates
the ring at each start and tells you when the loop is locked.

Features
--------

- Ten triggers with a step of 100 to 500 ps in 25 ps increments, chosen by k
- Step locked to the 312.5 MHz reference, with no trim, within the band chosen at each start
- Eight ring bands chosen by an on-chip band search, with fine tuning by vctrl
- Lock detection, loss-of-lock flag and optional automatic relock
- Synthesisable SystemVerilog sequencer on its own clock, clk_logic (the reference divided by four)
- Supply 1.8 V ±5%, −40 to 125 °C, and at most 18 mW at typical with the 200 ps setting and
  triggers at 10 MHz

Block diagram
-------------

::

                  k0..k4                   pump_en                       k0..k4
                    │                         │                            │
  ref_in ──────► ref_div ─── ref_k ────────► pfd ─── up, upb, dn, dnb ──► pump ─── vctrl ──┬──► vctrl
                    │                         ▲                                            │
                    └──► clk_logic            fb                    preset ──► filter ◄────┤
                                              │                                  ▲         │
                        fb8 ◄─────────────── fb_div ◄── m0, m1                  vpre       │
                                              ▲                                  │         │
                                             ck0             band0..band2 ──► bias ◄───────┘
                                              │                                  │
                                            ring ◄──────────── vbn, vbp, vbc ────┤
                                                                                 │
  trig_in ─────► line ◄── m0, m1                                                 │
                 ▲  └──► trig0..trig9                                            │
                 └─────────────────────────── vbn, vbp, vbc ─────────────────────┘

The reference divider (ref_div) gives ref_k, the reference divided by k, to the tri-state PFD and
clk_logic to the sequencer. The pump's current is k times its unit current. The feedback divider
(fb_div) runs on ck0, the ring's first converter output, and gives fb (the ring divided by 8m) to
the PFD and fb8 (the ring divided by eight) to the sequencer's counter. The bias turns vctrl and the
band into the cells' bias voltages vbn, vbp and vbc, and makes vpre, the voltage at which the filter
is held while the loop is open. The ring runs at 2.5 GHz·m/k, where m is 1, 2 or 3, the smallest
that keeps it within 312.5 to 625 MHz, so its cell delay is 25k/m ps. The line holds a receiver, a
launch cell and two lead cells, 27 line cells and two end cells, a converter on every cell output,
and for each trigger a tap multiplexer (set by m) and a trigger buffer.

Pins
----

.. list-table:: Pins of the irota subcircuit
   :header-rows: 1
   :widths: 18 10 52 20

   * - Pin
     - Direction
     - Description
     - Level
   * - ref_in
     - input
     - reference clock, 312.5 MHz
     - CMOS, vss to vdd
   * - trig_in
     - input
     - launch pulse, repeated on every trigger
     - CMOS, vss to vdd
   * - trig0 to trig9
     - output
     - triggers, the rising edge of trig i one step after that of trig i−1
     - CMOS, 50 fF load each
   * - k0 to k4
     - input
     - reference divider k, from irota_ctrl's k
     - CMOS, static
   * - m0, m1
     - input
     - feedback multiplier m, from irota_ctrl's m
     - CMOS, static
   * - band0 to band2
     - input
     - ring band, from irota_ctrl's band
     - CMOS, static
   * - preset
     - input
     - high opens the loop and holds the filter at vpre
     - CMOS
   * - pump_en
     - input
     - high enables the PFD and the pump
     - CMOS
   * - clk_logic
     - output
     - reference divided by four, 78.125 MHz, the clock of irota_ctrl
     - CMOS
   * - fb8
     - output
     - ring divided by eight, counted by irota_ctrl
     - CMOS
   * - vctrl
     - output
     - ring control voltage on the loop filter, for observation only, because any load adds to
       the filter
     - analog, 0.5 to 1.2 V control window
   * - vdd
     - supply
     - 1.8 V ±5%
     -
   * - vss
     - ground
     -
     -

Control logic
-------------

``irota_ctrl`` runs on clk_logic with an asynchronous active-low reset rst_n. Connect its clk to
clk_logic, its fb8 to fb8, and its k, m, band, preset and pump_en outputs to the pins of the same
names (k[0] to k0 and so on). You drive rst_n, k_req[4:0], start and relock_en. These inputs are not
synchronised inside irota_ctrl, so drive them from the clk_logic domain and release rst_n
synchronously to clk_logic. fb8 is counted in its own clock domain and crosses into clk_logic as a
Gray code. Every output is a register.

.. list-table:: Registers of irota_ctrl
   :header-rows: 1
   :widths: 14 10 76

   * - Register
     - Reset
     - Meaning
   * - k[4:0]
     - 8
     - reference divider, taken from k_req at a start with k_req of 4 to 20
   * - m[1:0]
     - 1
     - feedback multiplier, 1 for k up to 8, 2 up to 16, else 3
   * - band[2:0]
     - 0
     - ring band, set by the band search
   * - preset
     - 1
     - high whenever the loop is open
   * - pump_en
     - 0
     - high only while the loop is closed, and never in the same cycle as preset
   * - busy
     - 0
     - a sequence is running
   * - locked
     - 0
     - four windows in a row within 128m ± 1 counts of fb8
   * - lost
     - 0
     - lock was lost, held until the next start or reset
   * - cal_fail
     - 0
     - the band search or the lock failed, and the loop is open
   * - cfg_err
     - 0
     - the last start asked for a k outside 4 to 20

A window lasts 32k cycles of clk_logic and holds exactly 128m cycles of fb8 when the loop is locked.
The band search accepts a band whose count is within LIMIT(m) of 128m. LIMIT(m) is 19, 39 and 58
counts for m = 1, 2 and 3 at the default of the parameter LIMIT_PERMILLE (153).

.. list-table:: Settings
   :header-rows: 1

   * - k
     - m
     - Comparison (MHz)
     - Ring (MHz)
     - Cell delay (ps)
     - Step (ps)
     - Window (µs)
   * - 4
     - 1
     - 78.13
     - 625.0
     - 100.0
     - 100
     - 1.64
   * - 5
     - 1
     - 62.50
     - 500.0
     - 125.0
     - 125
     - 2.05
   * - 6
     - 1
     - 52.08
     - 416.7
     - 150.0
     - 150
     - 2.46
   * - 7
     - 1
     - 44.64
     - 357.1
     - 175.0
     - 175
     - 2.87
   * - 8
     - 1
     - 39.06
     - 312.5
     - 200.0
     - 200
     - 3.28
   * - 9
     - 2
     - 34.72
     - 555.6
     - 112.5
     - 225
     - 3.69
   * - 10
     - 2
     - 31.25
     - 500.0
     - 125.0
     - 250
     - 4.10
   * - 11
     - 2
     - 28.41
     - 454.5
     - 137.5
     - 275
     - 4.51
   * - 12
     - 2
     - 26.04
     - 416.7
     - 150.0
     - 300
     - 4.92
   * - 13
     - 2
     - 24.04
     - 384.6
     - 162.5
     - 325
     - 5.32
   * - 14
     - 2
     - 22.32
     - 357.1
     - 175.0
     - 350
     - 5.73
   * - 15
     - 2
     - 20.83
     - 333.3
     - 187.5
     - 375
     - 6.14
   * - 16
     - 2
     - 19.53
     - 312.5
     - 200.0
     - 400
     - 6.55
   * - 17
     - 3
     - 18.38
     - 441.2
     - 141.7
     - 425
     - 6.96
   * - 18
     - 3
     - 17.36
     - 416.7
     - 150.0
     - 450
     - 7.37
   * - 19
     - 3
     - 16.45
     - 394.7
     - 158.3
     - 475
     - 7.78
   * - 20
     - 3
     - 15.63
     - 375.0
     - 166.7
     - 500
     - 8.19

Start-up and calibration
------------------------

The sequence below gives the times at k = 8, where a clk_logic cycle is 12.8 ns and a window of 256
cycles lasts 3.28 µs.

1. Reset. While rst_n is low every register takes its reset value, so the loop is open with vctrl
   held at vpre, and busy is low.
2. Start. With ref_in running, since clk_logic comes from it, set k_req and raise start. On its
   rising edge a valid k_req is loaded into k and m, locked, lost, cal_fail and cfg_err are cleared,
   busy rises and the loop opens. A start while busy begins the sequence again with the new k_req.
3. Preset hold. vctrl settles at vpre for 256 cycles (3.28 µs).
4. Band search. Three trials set bits 2, 1 and 0 of band in turn. Each waits 64 cycles for the ring
   to settle and counts fb8 over one window, 320 cycles (4.10 µs) a trial and 12.29 µs for all
   three. A bit is kept when the count is at most 128m, so the ring is not faster than its target.
   If no trial passes, band 0 gets a trial of its own (another 4.10 µs).
5. Choice. In one cycle the last band that passed or the one above it is taken, whichever count
   is nearer 128m. If that count is zero or further than LIMIT(m) from 128m, cal_fail rises and busy
   falls with the loop open. Otherwise preset falls.
6. Closure. pump_en rises one cycle after preset falls, and windows are counted back to back from
   then on.
7. Acquisition. locked rises and busy falls after four windows in a row within 128m ± 1, at the
   earliest 13.11 µs after closure and about 28.7 µs after the start. If the loop has not locked
   after eight windows (26.2 µs), cal_fail rises, busy falls and the loop opens. The search is not
   repeated.
8. Locked. Windows go on. Two windows in a row more than 2 counts from 128m lower locked and raise
   lost. With relock_en high, busy rises and the sequence starts again from the preset hold. With
   relock_en low the loop stays closed as it is, and lost stays high until the next start or reset.
   A large temperature change since the start is the usual cause, because the band is chosen once and
   its fine range covers only part of the temperature range. While the search runs again the loop is
   open and the step is not locked.

A start with k_req outside 4 to 20 raises cfg_err and changes nothing else, so an idle loop stays
open with k, m and band as they were. The next valid start clears it. lost is armed only once locked
has risen, because a start up to about 11% off gives several bad windows while the loop acquires.

Electrical characteristics
--------------------------

The figures are the worst over the corners tt, ss_hot (ss, 1.71 V, 125 °C, resistors and capacitors
high) and ff_cold (ff, 1.89 V, −40 °C, resistors and capacitors low) and, where a row asks for it,
over five fixed-seed mismatch samples at each corner. The From column gives the source of each
figure.

.. list-table:: Sources of the figures
   :header-rows: 1
   :widths: 16 84

   * - From
     - Meaning
   * - layout
     - a bench that simulates the drawn and extracted ring, bias, delay cell and converter with the
       schematics of the blocks not drawn yet (PFD, pump, filter, dividers, receiver, tap
       multiplexer and trigger buffer)
   * - schematic
     - a bench of schematic blocks or kit devices alone
   * - model
     - the sampled loop model, whose parameters the model bench measured on those blocks at the same
       corner
   * - RTL
     - irota_ctrl in Icarus Verilog
   * - routed logic
     - irota_ctrl through the stock OpenROAD flow on the SKY130 high-density cells, timed at the slow
       and fast corners with a 5% derate

.. include:: datasheet_figures.rst

Plots
-----

.. image:: tuning.png

Ring frequency against vctrl in every band at the three corners, from the ring bench in the
clean-clone sign-off run of commit 02f6e32 (layout).

.. image:: lock.png

The closed loop at typical at k = 8, with vctrl of the settling run, where irota_ctrl raises pump_en
and asserts locked, and the feedback lag at the PFD over the ten reference cycles of the transistor
run, from the loop bench in the clean-clone sign-off run of commit 02f6e32 (layout).

.. image:: phase_noise.png

Phase noise at k = 8 by source at typical, estimated from .noise and the ring's impulse
sensitivity, from the jitter bench in the clean-clone sign-off run of commit 02f6e32 (layout for the
ring and bias, model for the loop).

.. image:: layout_ring.png

The drawn ring (92.02 × 41.38 µm), eight delay cells with their converters and tap loads in two rows
of four, drawn with KLayout by ``make layout-plots`` at commit 55baa93.

.. image:: layout_bias.png

The drawn replica-bias generator (about 318 × 35 µm), drawn with KLayout by ``make layout-plots`` at
commit 3a2c536.

.. image:: beam.png

Beam of ten elements at 18 cm, taken at 800 MHz, steered at each of the 17 settings at the three
corners, from the trigger times that the transistor sweep (``make sweep``, runs on commit 280069a,
layout) measured, with the ideal angle of each 25k ps step marked.

Open items
----------

The run above misses the rows below.

- Step error and converter duty under mismatch. The converter that turns each differential node into
  a CMOS edge crosses about 1.2 ns after its input on the extracted cell, and its delay spreads by
  tens of ps under mismatch, against its budget of 0.7 ps (σ). Seven converter designs are recorded
  in the failure notes "Converter duty under mismatch, three attempts" and "Converter redesign
  towards 150 ps and 0.7 ps, four attempts".
- Spread of the nine steps without mismatch at m = 1 and 2, two of the project's own checks, 1.17
  and 1.12 ps at tt against 1 ps (clean-clone sign-off run of commit 02f6e32, layout). The same
  converter's delay moves by up to 1.2 ps from tap to tap as the edge it waits for runs on down the
  line (failure note "Nine-step spread over 1 ps on the extracted converter").
- Logic bench, one case of 81. The start_off case at ss_hot, a start 11% slow at k = 4 in the band
  just below 625 MHz, does not lock within the eight windows and raises cal_fail, because the top
  bands at the slow corner tune only 7.9% above the preset voltage within the control window. The
  band map at ss_hot never closes a top band more than 5% off (failure note "A start 11% slow at
  k = 4 does not lock within eight windows at ss_hot").

The random jitter row, a stretch goal, is missed: the estimate is 121.8 to 134.6 ps rms against
15 ps, set by the bias generator's flicker noise (``doc/jitter.rst``).

These figures are not a sign-off. Only a run of ``signoff run`` that ends in SIGNOFF PASS signs off
the design (``make signoff`` runs both configurations, the core and the drawn ring's DRC and LVS).
