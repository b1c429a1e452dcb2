Design review
=============

The plan was reviewed twice before any circuit was drawn, by readers who had no part in it and worked
concrete cases by hand. Findings R1 to R10 come from the first review and changed the plan. Findings
R11 to R15 come from a second reading of the plan and the specification. Each row names the test or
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
       sets the swing near |Vtp,lvt| + 0.25 V.
     - Bench ``replica_dc``: diode share of the load current, low-level conductance, ring minimum against
       a settled line low level (rows ``replica_diode_share`` and ``replica_low_gap``).
   * - R2
     - Trigger 0's mux ties three inputs to node 0, so tapped converters drive 1 to 3 mux inputs and
       the triggers move by 4 to 15 ps before any mismatch.
     - high
     - Every tapped converter drives exactly three equal mux-input loads, real or dummy (the mux's own
       input gate held off), each with one tap wire of one length.
     - Benches ``line``, ``line_m2`` and ``line_m3`` without mismatch print all nine steps (rows
       ``line_spread_m1``, ``line_spread_m2``, ``line_spread_m3``, 1 ps or less).
   * - R3
     - CMOS edges into the launch cell shape node 0, and at m = 3 cell 27 drives no next cell, so
       the first and last steps are off by 7 to 42 ps.
     - medium
     - Two lead cells with converters between the launch cell and node 0, and an end cell with its
       converter after cell 27.
     - The same line runs. ``line_m3`` runs at k = 20, so its step 8 to 9 is the case named.
   * - R4
     - The loop locks the ring's mean cell delay, and a line cell's delay follows its own node load
       at about 6.6 ps per fF.
     - high
     - The same estimated wire load (10 fF) on every ring and line node, and the same converter and
       mux loads. Folding of the drawn ring and the line's mean extracted load wait for layout.
     - ``line`` prints the line cell delay against the ring's mean cell delay (row
       ``line_cell_gap``, 0.5 ps or less). The 1 fF sensitivity and rail-resistance cases are pending.
   * - R5
     - Bands of 280 to 700 MHz on a schematic with 5 fF wire loads leave the extracted ring short of
       625 MHz at ss_hot.
     - high
     - 10 fF wire loads now, bands aimed at 280 to 700 MHz on the loaded schematic, feedback divider
       good to 1 GHz. The schematic reaches 283 to 889 MHz over the corners, inside the specification's
       rows but short of the 280 to 700 MHz aim at every corner.
     - Bench ``ring`` at every corner. The extracted ring is pending until layout.
   * - R6
     - A small input pair gives σ(step) near 3 ps, so one fixed seed fails 8 ps, and a full-length
       line breaks 18 mW.
     - high
     - Pair of 8.5 µm², converter input pair of 5 µm², and the line segments past node 9m+1 switched
       off by m.
     - ``line`` step error at three corners with five samples each. Loop power at typical. The fixed
       2 mV offset case is pending.
   * - R7
     - With linear weights and a loose c = I0/Gm, the bandwidth exceeds 1.5 MHz at ff_cold and bands
       can leave the k = 20 target in a gap.
     - medium
     - Geometric band weights 16 to 43, I0 and Gm from one resistor type and one reference, and the
       pump's unit current made as a voltage over the filter's resistor type.
     - ``ring`` prints fine range, α and c at every corner. Model rows for bandwidth and phase margin
       are pending until the model is built.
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
     - lost is armed after locked, cal_fail after eight windows, count limit 12.5%.
     - Pending: the logic is not built yet.
   * - R10
     - At k = 20, vctrl swings to 0.265 and 1.415 V in acquisition, outside the pump's checked window.
     - low
     - Pump currents are measured from 0.25 to 1.45 V at 1.71 V for the model.
     - Bench ``pump`` prints the current sweep. The model's use of it is pending.
   * - R11
     - The phase-margin budget leaves out the lag of the bias amplifier, and a 4 MHz pole there costs
       about 10° at k = 20 while every static bench passes.
     - medium
     - The bias must reach 15 MHz from vctrl to the tail current at every corner.
     - Bench ``bias_ac`` (row ``bias_bandwidth``). Its use in the model's margin is pending.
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
     - Pending: no layout yet. Schematic power is printed by ``loop``.
