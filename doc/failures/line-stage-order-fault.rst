Planted tap fault taken as a crash
==================================

The first clean-clone sign-off run with the per-stage step figures reported the planted fault ``tap_wiring`` as not caught.
With trigger 5 wired to line node 14 at m = 3, its mux output switched before the converter of node 15 that the testbench measures as its input, so the per-stage measure refused the tap and the line testbench exited with an error.
Sign-off counts a crash as no catch, so ``line_cells_m3`` never reached its failing value.

The testbench now counts such taps first and prints them as ``stage_order_errors``, gives no stage figures for that run, and still prints its step figures, which do not depend on the stage order.
A faulted copy at tt then gave a step_cells_error of 161 ps at m = 3 against the row's 2 ps, and the next clean-clone run caught the fault.
