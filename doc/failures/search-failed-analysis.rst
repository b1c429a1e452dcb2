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

A later sign-off run (commit 0ae328c) still met a failed operating point in one sample, the line testbench at ss_hot, seed 5: with the ring held by its initial condition, gmin and source stepping failed in all eight analyses (a plain operating point of the same deck converged in 386 iterations), and the fallback made the run take 964 s instead of about 200 s.
A fallback of 50 ns cut the hand run of that sample to 458 s, but its figures moved far (cells' step error 29.7 ps against 9.6 ps, the whole deck's ring 4.4% slow in its first pass), because the MIM plates on vbc and on the line's segment bias nets charge with time constants of tens of nanoseconds.
The fallback stays at 200 ns.

The forced start was the cause at that draw, but the free start has the same fault at others.
Holding p0 at the supply and n0 0.8 V below it made the operating point fail at ss_hot, seed 5, in most analyses, while the same deck with no initial condition converged at once.
A gmin of 1e-10 S instead of 1e-12 S did not mend it: in a grid of four band codes and six vctrl values at that draw, half the operating points still fell back.
The line testbench was then run in sign-off (commit 42d3699) with its ring started by a 40 fC differential current kick (200 µA for 200 ps into p0 and out of n0) and the operating point left free.
Seed 5 at ss_hot then finished in 203 s, but at ff_cold seeds 3 and 4 the free operating point fell back instead, and those runs took 977 s and 692 s.
Of the 18 search decks of that run at band 0 and 0.85 V, the forced start fell back at ss_hot, seed 5, the kick at ff_cold, seed 3, and a start with p0 alone held at ff_cold, seed 5, so no single start converges at every draw.

The line testbench now tries the starts in turn, in its search and in its whole deck (``irota.decks.first_clean``).
The forced start runs first, with the transient fallback bounded to 1 ns so a failed operating point costs little and shows in the log.
If it fell back, the kick is tried the same way, and a last forced start keeps the full 200 ns fallback, so a run always ends with figures or a clear error.
After a kick the ring's period wobbles by about 0.5% until 20 ns, against about 0.2% after a forced start from 9 ns, which the line's search tolerance of 0.5% and its scaling to lock absorb.
The closed-loop testbench, which needs vctrl within 0.01%, keeps the forced start alone.
Device bypass (``.option bypass=1``), tried on the same sample for speed, made the ring alone run at 279.9 MHz instead of 268.9 MHz at band 0 and 0.85 V (4.1% fast), so no timing deck uses it.
