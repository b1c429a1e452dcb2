Search carried on after a failed analysis
=========================================

At ss_hot, mismatch sample 2, the line testbench of the first loop ran into sign-off's 30-minute limit.
The bias's start-up pull-up (pfet_01v8, w = 0.42, l = 20) drew a negative Pclm under that draw, so BSIM4's parameter check stopped every transient.
Each frequency measure then failed, and a failed measure keeps its old value, so the secant search went on with stale figures until vctrl reached 7e41 V.
A rerun of the ring search at ss_hot, seed 2, showed a second way to the same time-out: the operating point failed gmin and source stepping, and ngspice's transient operating-point fallback then simulated 10 µs of the oscillating ring for every analysis, over ten minutes each.

The search and the trim now set both edges to -1 in each new plot, check that the analysis reached its stop time, and quit with a "search stopped" error at the first failure.
They hold vctrl within 0.5 to 1.2 V and stop when the target needs a voltage outside that window.
The fallback is bounded to 200 ns in the configuration's ``[spice]`` init and in hand runs, which let the same search finish in 5 min 54 s with band 0 at 0.653 V.
The start-up pull-up is now two w = 1.5, l = 6 devices in series.
``tests/test_search.py`` covers the aborted analysis, the flat output and the window on small oscillator decks.
