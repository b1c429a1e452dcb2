Sequencer logic
===============

``irota_ctrl`` (``rtl/irota_ctrl.sv``) holds the settings k, m and band, opens and closes the loop, and
tells you when the ring is locked. It runs on clk_logic (the reference divided by four, 78.125 MHz, a
period of 12.8 ns) with an asynchronous active-low reset, and it judges the ring by counting fb8, the
ring divided by eight. It is synthesisable SystemVerilog with one state machine, and every output is a
register.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - input
     - clk_logic and the asynchronous reset, active low
   * - k_req[4:0]
     - input
     - requested reference divider, 4 to 20
   * - start
     - input
     - acts on its rising edge
   * - relock_en
     - input
     - restart the sequence after loss of lock
   * - fb8
     - input
     - ring divided by eight (39 to 125 MHz), counted in its own clock domain
   * - k[4:0], m[1:0], band[2:0]
     - output
     - settings of the dividers and the bias
   * - preset
     - output
     - loop open, vctrl held at the preset voltage
   * - pump_en
     - output
     - pump and PFD enabled
   * - busy, locked, lost, cal_fail, cfg_err
     - output
     - status

Registers
---------

.. list-table::
   :header-rows: 1

   * - Register
     - Reset value
     - Meaning
   * - k
     - 8
     - reference divider, taken from k_req at a valid start
   * - m
     - 1
     - feedback multiplier, the smallest that keeps the ring within 312.5 to 625 MHz (1 for k up to 8,
       2 up to 16, else 3)
   * - band
     - 0
     - bias band, set by the band search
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
     - four windows in a row within 128m ± 1 counts
   * - lost
     - 0
     - lock was lost, held until the next start or reset
   * - cal_fail
     - 0
     - the band search or the lock failed, and the loop is open
   * - cfg_err
     - 0
     - the last start asked for a k outside 4 to 20

The parameter LIMIT_PERMILLE (default 153) sets the largest distance from 128m that the band search
accepts, LIMIT(m) = floor(128 m LIMIT_PERMILLE / 1000) counts. It follows the measured band step:
half the largest step between adjacent bands at the preset voltage, plus 3%. The largest step the
model bench measured is 1.246 (bands 0 and 1 at ff_cold, schematic), which gives 153.

.. list-table::
   :header-rows: 1

   * - m
     - Target count (128m)
     - LIMIT at 153 per mille
   * - 1
     - 128
     - 19
   * - 2
     - 256
     - 39
   * - 3
     - 384
     - 58

Frequency counter
-----------------

A free-running 12-bit Gray counter is clocked by fb8 and crosses into clk through two flip-flops,
where it is converted to binary. A window lasts 32k clk cycles, and at lock it holds exactly 128m fb8
cycles. The count of a window is the difference, modulo 4096, between the binary samples at its two
ends. Windows during acquisition and tracking follow each other without a gap.

Sequence
--------

After reset the logic is idle with the loop open (preset high, pump_en low) and waits for a start.
A start with a valid k_req loads k and m, clears locked, lost, cal_fail and cfg_err, raises busy and
opens the loop, then runs the steps below. A start while busy begins the sequence again with the
new k_req.

.. list-table::
   :header-rows: 1

   * - Step
     - Cycles
     - preset
     - pump_en
     - What happens
   * - Preset hold
     - 256
     - 1
     - 0
     - vctrl settles at the preset voltage
   * - Band trial, for bits 2, 1 and 0
     - 64 + 32k each
     - 1
     - 0
     - band | bit is set, the ring settles for 64 cycles, and one window is counted. The bit is kept
       when the count is at most 128m, so the ring is not faster than the target
   * - Choice
     - 1
     - 1
     - 0
     - the lower band (the last trial that passed) or the one above it (the last that failed) is
       taken, whichever count is nearer 128m. preset falls at the end unless cal_fail rises
   * - Closure
     - 1
     - 0
     - 1
     - pump_en rises one cycle after preset falls
   * - Acquisition
     - up to 8 windows
     - 0
     - 1
     - locked rises and busy falls after four windows in a row within 128m ± 1
   * - Tracking
     - until a start or reset
     - 0
     - 1
     - windows go on, and two in a row more than 2 counts from 128m raise lost

If no trial passes, band 0 gets a settle and a window of its own before the choice, so the choice
always compares measured counts.

Failures
--------

.. list-table::
   :header-rows: 1

   * - Condition
     - Result
   * - Start with k_req outside 4 to 20
     - cfg_err rises and nothing else changes, so an idle loop stays open with busy low and k, m and
       band as they were. The next valid start clears cfg_err.
   * - Chosen band's count further than LIMIT(m) from 128m, or zero
     - cal_fail rises and busy falls with the loop still open
   * - No lock within eight windows of closure
     - cal_fail rises, busy falls and the loop opens. The search is not repeated.
   * - Two windows in a row more than 2 counts off after lock
     - locked falls and lost rises. With relock_en high, busy rises and the sequence starts again
       from the preset hold, and locked rises again if the ring relocks. With relock_en low the loop
       stays closed as it is.

lost is armed only after locked has risen, because a legitimate start up to about 11% off gives
several bad windows while the loop acquires (the design review's finding R9).

Testbenches
-----------

You run both testbenches from the project's root with

.. code-block:: sh

   PYTHONPATH=. python3 benches/logic.py

which needs Icarus Verilog and cocotb, and reads the loop model's parameters of each corner from
``tests/cases/model_CORNER.json`` (``--parameters FOLDER`` reads them from elsewhere, and
``--only EXPRESSION`` runs the matching cases alone). Its files go to ``build/logic``, or to
``$SIGNOFF_DIR`` when that is set. It prints one line for each case with its simulated and wall time,
then the two figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Limit
   * - failures
     - closed-loop cases that failed
     - 0
   * - unknown_outputs
     - output bits that were x or z at any cycle from the assertion of reset through 400 cycles after its
       release
     - 0

The bench exits with an error, and prints no figures, when a tool, a parameter file or the results
file is missing, a build fails, or fewer cases are reported than it ran. A failed case is counted in
failures.

The reset test (``benches/logic/reset_tb.sv``) powers up with every input unknown, asserts rst_n with
random and then unknown inputs, and releases it with start low while clk and fb8 run.

The closed-loop cases (``benches/logic/logic_tests.py``) step the logic and the sampled loop model
together. At every rising edge of clk the bench reads k, m, band, preset and pump_en, advances the
model to the next edge, and drives fb8 at the model's edge times. Each case is a cocotb test of its own.

.. list-table::
   :header-rows: 1

   * - Case
     - Count
     - Must
   * - setting
     - 17 settings at each corner
     - lock, with m right and the band of the model's own search, and never raise pump_en with or just
       after preset. Where the model's counts of two bands tie within one count, either band is right,
       because a window's count can be one off the model's rounded count.
   * - unreachable (top_short)
     - one at each corner
     - raise cal_fail after one search of three or four trials at k = 4 with band 7 18% short of
       625 MHz, with the loop never closed
   * - unreachable (floor_fast)
     - one at each corner
     - the same at k = 8 with band 0 20% fast
   * - half_step
     - one at each corner
     - lock at k = 8 with the target at the geometric middle of the largest band step
   * - start_off
     - one at each corner
     - lock at k = 4 with the nearest band 11% slow and relock_en high, and hold lock for eight more
       windows without lost
   * - loss
     - one at each corner
     - raise lost within three windows of the ring slowing to 0.6 after lock, then keep every output
       as it is with relock_en low
   * - reset_search
     - one at each corner
     - return every output to its reset value on a reset in the third band trial at k = 12, then lock
   * - bad_setting
     - k = 0, 3, 21 and 31 at each corner
     - raise cfg_err and leave every other output at its reset value, then clear it and lock at k = 4

The planted fault ``tests/faults/lost_armed_early.patch`` arms lost at loop closure. With it the
start_off cases fail at every corner.

In the closed loop
------------------

The loop bench (``benches/loop.py``) runs irota_ctrl in its settling run, where the PFD, pump and
filter are transistors and the ring and dividers are behavioural models fitted at the corner. The
logic is compiled by Icarus and runs inside ngspice through the d_cosim model, with one input vector
(clk_logic and fb8, both from XSPICE dividers of the reference and the ring) and one output vector
(preset, pump_en, busy, locked, lost, cal_fail and band). The bridges to the analog side have 100 ps
edges and d_cosim a 10 ps delay, because every XSPICE default is 1 ns.

The run begins where the band search ends. The wrapper ``benches/logic/loop_ctrl.sv`` resets the
logic, starts it at the run's k and then loads, through hierarchical names, the registers that the
search leaves: the chosen band as the kept band, and its window count at the preset voltage, taken
from the ring's measured tuning curve. The logic then checks the count against LIMIT(m), lowers
preset, raises pump_en a cycle later and counts fb8 window by window. The ring starts at the preset
voltage in the chosen band, so the loop acquires from the band's frequency error as well as a phase
error of two ring cycles.

The run stops when locked rises, or after the eight windows in which the logic must lock and one
more. The bench fails unless preset fell once, pump_en rose once after it, locked rose once after
that, and the logic ends with the run's band and with cal_fail and lost low. It prints the time from
closure to locked (``logic_locked_us``) and the window count it loaded (``logic_window_count``).
