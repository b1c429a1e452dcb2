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
search now ends at such a point when it is within the 0.1% that ``decks.find_lock`` accepts, and
stops as before when it is not (``tests/test_search.py``, flat oscillators 0.05% and 1% fast).
