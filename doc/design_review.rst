Design review
=============

The plan was reviewed twice before any circuit was drawn, by readers who had no part in it and worked
concrete cases by hand. Findings R1 to R10 come from the first review and changed the plan. Findings
R11 to R15 come from a second reading of the plan and the specification. Findings R16 to R21 come from
the review of the first closed loop, R22 to R26 from the review of that change, R27 and R28 from the
crossing runs, R29 from the band map that R27 widened, R30 to R33 from the review of the corners,
and R34 and R35 from the review of that change. Each row names the test or
run that covers the finding, or the row of ``signoff/pending`` that holds it until the part is built.
Rows of the project's own configuration (``signoff/irota.toml``) carry the names given here.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - A standard pfet_01v8 load has a threshold above a 0.6 V swing, so the diode carries almost no
       current, the low level settles slowly and ring and line sit at different low levels.
     - high
     - Loads and PMOS input pairs (bias transconductor, pump buffer) are pfet_01v8_lvt. The replica
       sets the swing near \|Vtp,lvt\| + 0.25 V. At ss, −40 °C and at ss, 125 °C, res low the share
       is 0.147 and 0.296, and a wider swing there costs the loop bandwidth at ss_hot (failure note
       "Replica diode share low at the slow crossings", listed in ``signoff/pending``).
     - Bench ``replica_dc``: diode share of the load current, low-level conductance, ring minimum against
       a settled line low level (rows ``replica_diode_share`` and ``replica_low_gap``).
   * - R2
     - Trigger 0's mux ties three inputs to node 0, so tapped converters drive 1 to 3 mux inputs and
       the triggers move by 4 to 15 ps before any mismatch.
     - high
     - Every tapped converter drives exactly three equal mux-input loads, real or dummy (the mux's own
       input gate held off), each with one tap wire of one length. The line's segments hang off one
       another through wide transmission gates, and segment b runs to cell 20, so no segment's bias
       sags behind a narrow gate as the edge passes.
     - Benches ``line``, ``line_m2`` and ``line_m3`` without mismatch print all nine steps (rows
       ``line_spread_m1``, ``line_spread_m2``, ``line_spread_m3``, 1 ps or less).
   * - R3
     - CMOS edges into the launch cell shape node 0, and at m = 3 cell 27 drives no next cell, so
       the first and last steps are off by 7 to 42 ps.
     - medium
     - Two lead cells with converters between the launch cell and node 0, and two end cells with
       their converters after cell 27, since one end cell running into a light load made cell 27
       0.4 to 0.55 ps slow.
     - The same line runs. ``line_m3`` runs at k = 20, so its step 8 to 9 is the case named.
   * - R4
     - The loop locks the ring's mean cell delay, and a line cell's delay follows its own node load
       at about 6.6 ps per fF.
     - high
     - The drawn ring is folded in two rows of four, every hop looping through a strip column so all
       sixteen nodes carry 15.11 to 15.49 fF of wiring. Each line node carries the ring's mean hop from
       its extraction, to ground and to its partner (``irota.extraction``), on the same extracted
       leaves. The line's rails are specified as 20 µm straps (vss on metal5, vdd on metal4) fed at
       both ends.
     - ``line`` prints the line cell delay against the ring's mean cell delay (row
       ``line_cell_gap``, 0.5 ps or less). Bench ``line_cases`` at tt: every node 1 fF heavier (rows
       ``line_load_sensitivity_low`` and ``_high``, 1.6 ps), the rails with resistance (rows
       ``line_rail_ground``, 0.5 mV or less between tails, and ``line_rail_steps``).
   * - R5
     - Bands of 280 to 700 MHz on a schematic with 5 fF wire loads leave the extracted ring short of
       625 MHz at ss_hot.
     - high
     - 10 fF wire loads now, bands aimed at 280 to 700 MHz on the loaded schematic, feedback divider
       good to 1 GHz. The schematic reaches 283 to 889 MHz over the corners, inside the specification's
       rows but short of the 280 to 700 MHz aim at every corner.
     - Bench ``ring`` at every corner on the extracted ring and bias; the band map was re-drawn and
       re-centred on it (failure note on the extracted bands). Row ``drawn_band_ceiling`` of
       ``signoff/ring.toml`` at ss_hot; model ``settings_locked``.
   * - R6
     - A small input pair gives σ(step) near 3 ps, so one fixed seed fails 8 ps, and a full-length
       line breaks 18 mW.
     - high
     - Pair of 8.5 µm², converter input pair of 5 µm², and the line segments past node 9m+1 switched
       off by m.
     - ``line`` step error at three corners with five samples each. Loop power at typical. Bench
       ``line_cases`` at tt: a fixed 2 mV offset on cell 5's pair (rows ``line_offset_step``, 0.1 to
       1.2 ps, and ``line_offset_others``, 0.1 ps or less).
   * - R7
     - With linear weights and a loose c = I0/Gm, the bandwidth exceeds 1.5 MHz at ff_cold and bands
       can leave the k = 20 target in a gap.
     - medium
     - Geometric band weights 16 to 43, I0 and Gm from one resistor type and one reference, and the
       pump's unit current made as a voltage over the filter's resistor type.
     - ``ring`` prints fine range, α and c at every corner. Bench ``model`` prints every setting's band,
       α, phase margin and bandwidth at every corner (rows ``phase_margin``, ``bandwidth_low`` and
       ``bandwidth_high``), and ``make model-crossings`` ran it at the four crossings
       (``doc/model_crossings.rst``). The k = 20 target between bands 0 and 1 is the logic bench's
       ``half_step`` case, which takes the largest step at each corner.
   * - R8
     - The closed loop on transistors takes longer than signoff's 30-minute run limit.
     - medium
     - The closed loop is measured on a short transistor run and extrapolated. CI uses the
       specification's two runs, and the full transistor loop is the make target ``loop-full``.
     - The run times are recorded in the README.
   * - R9
     - A target outside the bands makes the sequencer relock for ever, and an early lost flag
       trips a legitimate start.
     - medium
     - lost is armed after locked, cal_fail after eight windows, and the count limit follows the band
       step (R29).
     - Bench ``logic`` (cocotb around the loop model): ``unreachable`` (band 7 18% short at k = 4, band 0
       20% fast at k = 8, each must raise cal_fail after one search with the loop never closed) and
       ``start_off`` (k = 4, nearest band 11% slow, relock_en high, must lock without lost) at every
       corner. ``start_off`` misses at ss_hot, where the top bands' fine range cannot reach 11% within
       eight windows (failure note on the start at the slow corner, listed in ``signoff/pending``).
       The planted fault ``lost_armed_early`` arms lost at closure and must fail ``logic_bench_tt``.
   * - R10
     - At k = 20, vctrl swings to 0.265 and 1.415 V in acquisition, outside the pump's checked window.
     - low
     - Pump currents are measured from 0.25 to 1.45 V for the model.
     - Bench ``pump`` prints the sweep at 1.71 V. Bench ``model`` sweeps the pump from 0.25 to 1.45 V at
       the corner's supply and scales its charge curve with it over vctrl. ``make sweep`` locked
       k = 20 at ss_hot in band 2 (commit 280069a, layout): its settling run, with the transistor
       pump and filter and irota_ctrl, held lock 3.98 µs after closure, against the model's 3.95 µs
       from the parameters recorded on commit 1d1bff4 (``doc/sweep.rst``).
   * - R11
     - The phase-margin budget leaves out the lag of the bias amplifier, and a 4 MHz pole there costs
       about 10° at k = 20 while every static bench passes.
     - medium
     - The bias must reach 15 MHz from vctrl to the tail current at every corner.
     - Bench ``bias_ac`` (row ``bias_bandwidth``). Bench ``model`` fits one pole a band to the tail
       current's phase over 0.2 to 3 MHz and puts it in the sampled loop's margin. At the four
       crossings ``make crossings`` gives 21.24 MHz or more (commit 3517395, layout), after vbp's
       lag at ff, 125 °C, 1.71 V (13.23 MHz) was mended by a wider replica amplifier (failure note
       on slow vbp at the fast, hot crossing).
   * - R12
     - No transistor run covers m = 2 or 3, so a tap wired to the wrong node or a wrong divider ratio
       passes every row.
     - medium
     - The line benches run at m = 2 and 3 and compare every step with m measured cell delays, and
       the divider bench checks every ratio.
     - Rows ``line_cells_m2``, ``line_cells_m3``, ``divider_ratios_ref``, ``divider_ratios_fb`` and
       ``divider_logic_clock``. The planted fault ``tap_wiring`` wires trigger 5's m = 3 input to node
       14 and must fail ``line_cells_m3``. The 17-setting transistor sweep is pending.
   * - R13
     - No block supplies the 0.85 V preset voltage, and an NMOS switch may not conduct at 0.85 V when
       slow and cold.
     - medium
     - The bias supplies vpre, and the filter's preset switches are lvt transmission gates on vctrl
       and on the C1 plate.
     - Bench ``filter_preset`` settles the filter from both rails (rows ``preset_settle_low`` and
       ``preset_settle_high``).
   * - R14
     - The spur bench at k = 8 hides a spur up to 17.5 dB worse at k = 20.
     - medium
     - The pump bench runs k = 8, 17 and 20, each with its own pump current, comparison rate and
       ring gain, and reports the worst.
     - Bench ``pump`` (row ``reference_spur``).
   * - R15
     - Power is budgeted at the best extraction factor, and an extracted node of 156 fF breaks 18 mW.
     - medium
     - Budget power at an extraction factor of 0.45, and draw one cell with its converter before the
       cell sizes are fixed.
     - Row ``power`` of ``loop`` at tt on the extracted ring, bias, delay cell and converter.
   * - R16
     - At tt, seeds 1 and 2, the cells alone give a worst step error of 2.2 and 4.4 ps, but the
       converter adds 32.8 and 64.9 ps, because its output waits about 900 ps on a starved internal
       node and its small lvt PMOS mirrors set σ of 17 to 23 ps a tap. The mux and the buffer's
       minimum-size first inverter add σ of 1.5 and 4.5 ps.
     - high
     - Open. Seven converter designs were tried (folded stage with keep-alive sinks, one- and
       two-sided folds into a transimpedance stage, a resistor-held fold, followers into a
       cross-coupled stage) and none came near 150 ps and 0.7 ps within the power budget, so the
       folded converter stays (failure notes on converter attempts). The trigger buffer's first
       stage is at twice the minimum length (σ 0.95 to 2.3 ps, was 4.5 ps). In the sign-off run of
       commit ac20358 the step error is 37.4 to 106.2 ps and the duty 45.1 to 60.0% over the 15
       samples.
     - Bench ``line`` prints, for each sample, the worst step of the cells alone and the error that
       converter, mux and buffer each add (rows ``step_error`` at every corner, five samples). Bench
       ``converter`` at every corner with five samples (rows ``duty_low`` and ``duty_high``).
   * - R17
     - The DC solution left the PFD's feedback latch set at ff_cold, so the transistor run read a
       482 ps lag as a 25.1 ns lead, and the pump's down mirror came up 200 to 260 ns after enable.
     - high
     - The PFD takes pump_en and holds its reset while it is low, so both latches are cleared.
       The pump's sources stay biased and steer into the dump node while the PFD is cleared, so
       both currents are final at the first comparison. Because pump_en also releases the PFD,
       irota_ctrl raises it one cycle after preset falls and never while preset is high.
     - Bench ``logic`` checks in every closed-loop case that pump_en is never high with or just after
       preset. Bench ``loop`` prints the first comparison's up pulse against the set lag and both pump
       currents at that comparison against their final values, and counts the run as started in lock
       only when they hold (rows ``loop_start_pulse``, ``loop_start_up``, ``loop_start_down``,
       ``lock`` and ``step_mean`` at every corner). Bench ``pump`` shows both currents from pump_en
       (rows ``pump_start_up`` and ``pump_start_down``), and bench ``pfd`` starts from a latch left set
       and checks that no pulse leaves while disabled (rows ``pfd_start`` and ``pfd_held``).
   * - R18
     - ngspice drops the temperature coefficient of res_xhigh_po, so bias, pump and filter currents
       and time constants did not move with temperature in simulation.
     - high
     - The bias reference, its Gm resistor, the pump's unit current and the filter resistor are
       res_high_po, whose coefficient ngspice applies. The pump's Iu is the supply over segments of
       the filter's resistor type, so Icp·R holds over temperature and the resistor corner. Only the
       vpre divider, a ratio, stays res_xhigh_po.
     - Bench ``resistors`` prints each resistor type's value and its change from 27 °C at the corner
       (row ``resistor_tc_high_po``). Bench ``ring`` at every corner and ``ring_crossings`` at the resistor
       crossings.
   * - R19
     - The whole sign-off run took 70 minutes on 8 cores, and a clean-clone CI run 42 minutes 54 seconds
       and 215 core-minutes, with three ss_hot line samples stopped at the 30-minute run limit.
     - medium
     - The searches stop at the first aborted analysis (R28), ngspice's transient operating-point
       fallback is bounded to 200 ns, and the own rows of the longest benches come first so that
       their runs start early. The line bench runs its whole deck once when its ring lands within 1%
       of lock and scales the cells' part of each tap to lock, and it tries its ring starts in turn
       with a 1 ns fallback, so a mismatch draw whose operating point fails no longer falls back in
       every analysis. The band search reuses its trials, the dividers run only the cycles each
       power-up state needs, the loop's settling run goes beside its transistor run and its
       alignment run ends 1.2 periods after the start, and more decks solve with KLU. A clean-clone
       run of commit c485075 took 23 min 49 s and 165 core-minutes, one of commit 11c00f0 25 min
       57 s and 177, and one of commit 0b522b9, with the same decks, 30 min 31 s and 211, so the
       budget has no margin against the machine's variation. The line and loop decks were then made
       cheaper with every check kept: guided operating points, search trials that stop once the
       ring has given its edges, and an alignment run without the line. Run back to back with the
       originals, one bench at a time, the line bench took 25 to 39% less CPU time at tt, ss_hot
       and ff_cold and the loop bench 19 to 28% less, with a spread of about a fifth from the
       machine's load. With these decks, and the model and logic benches and their faults added, a
       clean-clone run of commit afd443c took 17 min 34 s and 108.8 core-minutes, and with the drawn
       cells, their extraction and the line_cases bench one of commit 81c9e56 took 17 min 16 s and
       102.3 core-minutes, and with the flow bench too one of commit 79dc30d 19 min 9 s and 118.8.
     - CI's wall and CPU time from ``/usr/bin/time -v`` on ``.ci/run`` in a clean clone, in the README
       with each bench's time.
   * - R20
     - The band ceiling at ss_hot had 0.4% margin on the schematic, and an extracted ring runs slower.
     - medium
     - The bands were widened and re-centred (R22, R27): the schematic reaches 230.8 to 709.7 MHz at
       ss_hot and below 280 and above 700 MHz at every corner.
     - Bench ``ring`` at every corner prints floor, ceiling and span on the extracted ring, and
       ``loop`` prints power on it.
   * - R21
     - The waveform reader refused two equal time points, which wrdata writes at a breakpoint.
     - low
     - Equal points are accepted, and time that goes back is refused.
     - ``tests/test_waveform.py``: a repeated point on a ramp with a known crossing, a repeat on the
       crossing level, and time going back by 1 fs, 5 ps and 1 ns.
   * - R22
     - The ss_hot bands spanned 2.13 because the top bands were compressed at 1.71 V and 125 °C.
     - high
     - The cell tail, the vbn diode and the replica tail are twice as wide (40/0.5), the band
       bank is at l = 0.5, and the band switches are standard-threshold devices. The ss_hot span is
       3.15 (sign-off run of commit ac20358).
     - Bench ``ring`` prints the span and every band's fine range at every corner (row
       ``band_span_slow``, 2.5 or more at ss_hot).
   * - R23
     - The blocks other than cells and converters took 1.46 mA, twice the plan's estimate, leaving
       little of the 18 mW for the extracted load.
     - high
     - The loop bench gives every block its own supply source. The pump's dump buffer runs at half
       its former tail current, and the replica is half a cell on a half-width tail, which cut the
       bias from 0.83 to 0.66 mA. Power is 14.950 mW at typical (schematic, sign-off run of commit
       ac20358), under the 15.5 mW aim.
     - Bench ``loop`` prints each block's supply current at typical, and power (row ``power``).
   * - R24
     - A 5 µm² converter pair alone gives σ of 1.3 ps, and the cells measured 1.4 to 2.0 ps a step.
     - high
     - Open. Larger cell loads at the same W/L gave no measurable gain and added 15 to 36% of node
       delay, while a tail of four times the area cut σ(cell) by a third. The tail is now twice as
       wide. The converter's input pair bound (σ² times node capacitance) puts a 0.5 ps converter
       near +3.8 mW at typical.
     - The per-stage figures of bench ``line`` at every corner.
   * - R25
     - New measurements had no known-answer tests, and the logic acting during the run was not in
       the transistor loop.
     - medium
     - Every new measurement comes with known-answer, both-orders and garbled-input tests. irota_ctrl
       acts in the loop bench.
     - pytest (``tests/``), which holds known-answer, both-order and garbled-input tests of the model
       (``tests/test_model.py``), the block fits (``tests/test_blocks.py``), the logic bench's
       parsing (``tests/test_logic.py``), the extraction reader (``tests/test_extraction.py``), the
       line's review cases (``tests/test_line_cases.py``) and the flow's slack and violation parsing
       (``tests/test_flow.py``), the logic's events in the settling run (``tests/test_loopstart.py``),
       the given-band search (``tests/test_search.py``), the beam and the sweep's record
       (``tests/test_beam.py``, ``tests/test_sweep.py``). Bench ``loop`` runs irota_ctrl in its
       settling run through d_cosim (Icarus) from the end of the band search: the logic lowers
       preset, raises pump_en, counts fb8 and must assert locked with the band of the run and
       without cal_fail or lost, or the bench fails; it prints ``logic_locked_us``.
   * - R26
     - With only leaf cells drawn, the ring's fold, hops and crossed return are never extracted.
     - medium
     - The drawn ring is a listed cell of its own, with the delay cell and converter drawn as leaves.
     - The ring, bias, line, loop and model benches run the extracted ring (``signoff/irota.toml``
       gives each drawn cell its layout). The planted fault ``tail_contact`` in ``signoff/ring.toml``
       leaves a source strip out of the delay cell's tail, caught by ``lvs``.
   * - R27
     - At the crossings of the specification's ranges band 0 at 0.5 V ran from 178 to 469 MHz, and
       at ff, 125 °C, 1.71 V with res low the floor was 468.8 MHz and c = I0/Gm 4.66 V.
     - high
     - The reference sums a PTAT share and a Vgs/R share of res_high_po and stays near 23 µA from
       −40 to 125 °C. The band weights span 1:4.39 with steps tapering from 1.278 to 1.151. c stays
       within 1.26 to 2.27 V at every corner and crossing. The cell stopped speeding up near 720
       MHz at ss, 125 °C with res low, where the overlap was 3.12%; a narrower load diode (W = 6) and
       a wider vbp device (W = 14) with refitted weights (1:4.28) keep it rising, and the worst
       overlap at the crossings is 5.73% (ff, 125 °C, 1.71 V), floor 307.0 MHz and ceiling 761.2
       MHz (sign-off run of commit ac20358). The top bands' fine range stays under the plan's 1.3, which
       the bias cannot mend without breaking the bandwidth row (failure note "Fine range of the top
       bands under 1.3").
     - Bench ``ring_crossings`` runs the four crossing points itself and prints the worst floor,
       ceiling and overlap (rows ``crossing_floor``, ``crossing_ceiling``, ``crossing_overlap``).
       ``make crossings`` records each block's shortest bench there (``doc/crossings.rst``).
   * - R28
     - At ss_hot, mismatch sample 2, the bias's long, narrow start-up pull-up drew a negative Pclm,
       every transient aborted, and the secant search carried the failed values on until vctrl was
       7e41 V and the run was stopped as a time-out.
     - high
     - The start-up pull-up is two w = 1.5, l = 6 devices in series, with an lvt sensor. Every
       search and trim stops at the first aborted analysis or failed measure with a clear error,
       and holds vctrl within 0.5 to 1.2 V. An operating point that fails under a mismatch draw is
       retried from another ring start instead of falling back to a transient in every analysis.
     - ``tests/test_search.py`` runs the search and the trim on small oscillator decks: a known
       answer, a deck whose every analysis aborts (one transient, then a clear error), a flat output
       (one transient, then a clear error) and a target outside the control window.
       ``tests/test_starts.py`` covers the line's ring starts tried in turn. Bench ``line`` at ss_hot
       with five samples finishes.
   * - R29
     - With the wider band map, the nearest band at the preset voltage can be 11.4% from the target
       against a fixed cal_fail limit of 12.5%.
     - medium
     - The sequencer's cal_fail limit is half the largest measured band step at the preset voltage
       plus 3%: the model bench measured 1.246 (bands 0 and 1 at ff_cold), so LIMIT_PERMILLE is 153,
       19, 39 and 58 counts at m = 1, 2 and 3. The model uses the same limit, and a test holds the
       two equal.
     - Bench ``logic``: ``half_step`` at k = 8 with the target at the geometric middle of the largest
       step at each corner must lock, and ``unreachable`` 18% and 20% beyond the bands must raise
       cal_fail.
   * - R30
     - The converter still crosses about 900 ps after its input with σ of 15 to 34 ps a tap, because
       every redesign kept nodes that rest at a rail and slew back on small lvt PMOS mirrors.
     - high
     - Open. The converter's next design keeps every timing node resistively loaded or settled within
       about 50 ps, decides the edge on differential crossings and ends in one short rail-to-rail
       stage. It waits until the rest of the specification is built, after seven recorded attempts.
     - Benches ``converter`` and ``line`` with their per-stage figures (rows ``step_error``,
       ``duty_low`` and ``duty_high``, held in ``signoff/pending`` with row ``review_r16_converter``).
   * - R31
     - The plan's step budget gave the converter less than its input pair alone, and the cells, mux
       and buffer also missed their shares.
     - medium
     - Systematic at most 1 ps and σ(step) at most 2.2 ps, from σ(cell) 1.3 ps and σ(tap path) 1.2 ps
       (converter 1.0, mux 0.4, buffer 0.5). The cell's tail grows first.
     - Bench ``line``'s per-stage σ at every corner (row ``review_r24_sigma`` of ``signoff/pending``).
   * - R32
     - Three clean-clone runs of the same decks took 165 to 211 core-minutes, and the model, logic,
       flow, layout and jitter benches were still to come.
     - medium
     - The budget stays 200 core-minutes, aimed at about 175, and each new bench pays for its time by
       making the line and loop decks cheaper, never by fewer checks.
     - ``/usr/bin/time -v`` on ``.ci/run`` in a clean clone, with each bench's time, in the README:
       19 min 9 s and 118.8 core-minutes for commit 79dc30d, with the model bench at 4.5, the logic
       bench at 0.9, line_cases at 5.2 and the flow at 5.9 run-minutes, paid for by the line (31.8, was 54 to 68) and
       the loop (24.8, was 49 to 62), and the drawn cells simulated with their like fingers merged.
       With the jitter bench (17.1 run-minutes on the shared machine) and the settling run that
       runs until irota_ctrl asserts locked, commit 02f6e32 took 25 min 52 s and 156.6 core-minutes
       while the sweep's last runs shared the machine at the lowest priority, inside the budget and
       the aim; its margin to the aim against the machine's spread is now about a tenth, and the line
       and loop decks were not made cheaper again for the jitter bench.
   * - R33
     - A hand check of the loop gave a bandwidth of 0.52 MHz at ss_hot with k = 4 in band 6, 4% from
       the lower limit, and the loop bench's ring frequency counted whole cycles.
     - low
     - The model prints each setting's band, α and bandwidth at every corner and ran at the four
       crossings. The measured charge curve raised the loop gain near lock, so the high end was the
       one that missed (1.67 MHz at ff_cold) and the zero resistor fell to 12.8 kohm (failure note on
       the loop bandwidth). The transistor run's ring frequency is measured from edge times.
     - Bench ``model`` (rows ``bandwidth_low`` and ``bandwidth_high`` at every corner),
       ``doc/model_crossings.rst`` from ``make model-crossings``, and ``transistor_ring_mhz`` of bench
       ``loop``.
   * - R34
     - A model of nominal blocks missed the transistor run's phase-step response by 27.8% at tt,
       because the reset overlap adds about 94 ps of net up charge a comparison.
     - high
     - The model's pump is the measured net charge a comparison against phase error, from a PFD and
       pump deck with the reset overlap, scaled by the measured pump currents over vctrl, and the
       bias lag from vctrl to frequency is in. The model starts from the transistor run's measured
       state: the lag at the first comparison, vctrl, the C1 node and the ring's open-loop
       frequency from edge times (failure note on the model's ring anchor).
     - Bench ``loop`` prints both responses and ``model_error_pct`` at every corner (row
       ``model_agreement``). ``tests/test_model.py`` holds the known answers of the charge curve and
       of proportional loops with closed-form responses.
   * - R35
     - Drawing the ring before the converter fixes a converter and a tail that the converter's own
       work will change, and with them the band unit, the model's tables and the logic's cases.
     - medium
     - The order stays. The converter's work redraws the converter and the tail from their layout
       scripts and reruns every make target whose results depend on them (``model-cases``,
       ``model-crossings``).
     - Held with the converter (row ``review_r16_converter`` of ``signoff/pending``).
   * - R55
     - README and datasheet: step follows temperature in any band; bandwidth from each setting's own
       lock-point slope.
     - low
     - Step held to the band chosen at start; gain is the code-8 curve scaled by code.
     - Document text only.
