Loop bench faults found by the 17-setting sweep
===============================================

The loop bench had only run at k = 8 before ``make sweep`` ran it at every setting. Three faults of
the bench, none of the design, showed on the way.

At k = 4 the pump is enabled at about 24 ns, before the 30 ns that the bench allowed the ring to
start, so the window for the ring's open-loop frequency held only three edges and the run failed
(ss_hot, commit da6792b). The window now opens 10 ns before an enable that comes earlier than 30 ns,
which leaves k = 8 unchanged.

At k = 9 the transistor run ended 1 ns after a trigger launch at 350 ns, so trigger 0 had no edge
after it and the step measure failed (ss_hot, commit da6792b). Only launches whose triggers all fall
inside the run are measured now, which again leaves k = 8 unchanged.

At ff_cold and k = 9 the band search stopped in band 2 at 1.088 V because the last secant step, 0.6
mV long, read the ring 0.03% slower than the step before, a negative slope from the frequency
measure's own spread, while the point was already 0.05% from the target (commit 280069a). The
same stopped ff_cold, k = 18 in band 1 at 0.818 V, 0.03% from the target. The
search now ends at such a point when it is within the 0.1% that ``decks.find_lock`` accepts, and
stops as before when it is not (``tests/test_search.py``, flat oscillators 0.05% and 1% fast).
Both settings ran again with the fix applied to the sweep's commit (commit bd6e0ac, which is
280069a with the search change of d24919b), and their searches ended.

In 11 of the 51 runs (k = 18 to 20 at tt, and k = 10, 12 and 15 to 20 at ff_cold) the transistor
run failed its check of the correction's sign, although its count was right, its first comparison
clean and its settling run locked. The check asked that vctrl at the last reference edge be above
its value at the first. At these settings the loop's bandwidth is a larger share of the comparison
rate, so within ten cycles the lag of 0.6 to 1.3 ns overshoots to an early feedback of 230 to 440
ps, and vctrl sampled at a reference edge then carries the resistor's drop of the down pulse in
flight (k times the unit current through 12.3 kohm), which put it 0.5 to 5.2 mV below its start. The
filter's integrating node, which holds the net charge, rose by 0.86 to 2.26 mV in every one of them
(read from the runs' waveforms). The check now judges the integrating node (``loopstart.corrects``,
with tests), which leaves every k = 8 figure as it was.
