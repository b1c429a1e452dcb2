Step error under mismatch, stage by stage
=========================================

The specification's row asks for a worst adjacent-tap step error of 8 ps or less at the 200 ps setting in five mismatch samples at each corner.
The line testbench now prints, for every run, the figures of each stage of the tap path from the same launch.
For each stage, ``STAGE_error_ps`` is the worst step error measured at that stage's output against the 200 ps target, ``STAGE_added_ps`` the worst change of one step that the stage alone makes (the largest difference of its own delay between adjacent taps), and ``STAGE_sigma_ps`` the spread of its own delay over the ten taps.
For the cells, which have no input of their own, the edges are the differential crossings of the tapped line nodes, ``cells_added_ps`` is the largest deviation of a step from the mean step and ``cells_sigma_ps`` the spread of the steps.
``buffer_error_ps`` is the step error itself.

.. list-table:: Line testbench at m = 1, from the schematic, commit bb76496 (ss_hot seed 1 and tt seed 3 with commit aaf1b9f)
   :header-rows: 1

   * - Corner, seed
     - Cells error, σ (ps)
     - Converter added, σ (ps)
     - Mux added, σ (ps)
     - Buffer added, σ (ps)
     - Step error (ps)
     - Wall time (s)
   * - tt, 1
     - 4.2, 2.36
     - 34.8, 17.6
     - 3.68, 1.69
     - 2.12, 1.52
     - 36.2
     - 364
   * - tt, 2
     - 5.1, 2.51
     - 65.5, 23.9
     - 4.02, 1.72
     - 3.90, 1.77
     - 70.0
     - 277
   * - tt, 3
     - 5.7, 2.22
     - 75.3, 23.6
     - 2.58, 1.04
     - 3.29, 1.17
     - 71.0
     - 388
   * - tt, 4
     - 2.0, 1.45
     - 27.8, 14.2
     - 4.14, 2.09
     - 3.42, 1.32
     - 31.3
     - 391
   * - tt, 5
     - 3.6, 2.28
     - 44.8, 16.6
     - 1.98, 1.09
     - 3.19, 1.26
     - 49.2
     - 369
   * - ss_hot, 1
     - 3.4, 1.97
     - 38.8, 18.3
     - 3.82, 1.82
     - 2.96, 2.09
     - 36.2
     - 423
   * - ss_hot, 4
     - 2.5, 1.58
     - 28.3, 14.0
     - 3.81, 2.17
     - 4.32, 1.61
     - 31.7
     - 333
   * - ff_cold, 1
     - 5.4, 2.86
     - 27.9, 14.7
     - 2.37, 1.37
     - 1.85, 1.26
     - 33.6
     - 391
   * - ff_cold, 2
     - 6.6, 3.12
     - 56.9, 20.7
     - 2.53, 1.28
     - 3.16, 1.34
     - 59.1
     - 283
   * - ff_cold, 3
     - 6.8, 2.24
     - 61.8, 20.1
     - 2.63, 1.01
     - 2.79, 1.05
     - 61.0
     - 369
   * - ff_cold, 4
     - 2.8, 1.59
     - 21.8, 12.1
     - 3.40, 1.81
     - 3.65, 1.21
     - 24.2
     - 373
   * - ff_cold, 5
     - 4.3, 2.80
     - 36.9, 13.8
     - 1.56, 0.94
     - 2.80, 1.03
     - 40.0
     - 302

At ss_hot, seeds 2, 3 and 5 did not finish on this design: the ring's search stopped with a time step too small or ran on until it was ended, in the bias generator's start-up (the design review, R28).
With the bias generator and cell tail of commit 7c1c7eb in place of this design's, seeds 2 and 3 ran and gave step errors of 99.6 and 56.2 ps, cells alone 4.3 and 3.4 ps (σ 2.31 and 1.81 ps) and a converter σ of 35.4 and 30.2 ps, in 332 and 383 s.
Every change of the netlist draws every device's mismatch anew: the same seed on commit f342cbf, which adds segment a's gate and plates to the line, gave 85.4 ps at tt, seed 1 (cells alone 3.2 ps, σ 1.71 ps, converter σ 25.9 ps), so the samples above are five draws of one design, and a row judged on them moves with any edit.

The converter sets the step error in every sample, with a spread of 12 to 24 ps against the plan's 0.7 ps, and the note on the converter redesign towards 150 ps and 0.7 ps gives the attempts and the bound.
The cells alone give a worst error of 2.0 to 6.8 ps with σ of 1.45 to 3.12 ps a step against the plan's 1.2 ps, and the note on the cell load sizes shows that the tail, not the loads, sets most of it.
The trigger buffer's first stage, now at twice the minimum length, brought the buffer's σ from 4.5 ps (tt, seed 1, commit f930bf1) to 1.0 to 2.1 ps, still above the plan's 0.4 ps, and the mux stays at 0.9 to 2.2 ps against 0.3 ps.
In a study deck of 12 line cells (tt, seed 1), mux gates at l = 0.3 and twice the width, for the same on-resistance, gave a mux σ of 1.41 and 1.11 ps on rising and falling edges (with a longer buffer stage as well) against 1.50 and 0.93 ps for the present gates and buffer (20 line cells), so they were not adopted, and what sets the mux's spread is not isolated yet.
A line run took 277 to 423 s of one core with three runs at once on the machine: about 100 s for the search on the ring alone, and three passes of the whole deck over 26 ns, because the whole deck draws its mismatch apart from the ring-alone deck and ran from 10% slower to 1% faster than the ring alone at the same vctrl (without mismatch the two agree within 0.3%).
