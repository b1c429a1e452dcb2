Converter guesses chained in one transient
==========================================

The converter testbench picks its band from ten guesses (bands 3 to 7 at vctrl 0.5 and 1.2 V), each a transient of its own from its own operating point.
To save CPU time, the ten guesses were chained in one transient with stop and resume, and the band and vctrl sources were altered between windows, so that only one operating point is solved.
Each window was 30 ns long, and the frequency over every three cycles was compared with its value at the end of the window.

After a step of vctrl the ring came within 0.5% of its final frequency only after 13 to 17 ns at tt and 13 to 19 ns at ss_hot, seed 2, and within 0.1% after 20 to 23 ns.
After a change of band alone the frequency rang by up to 3% and came within 0.5% after 9 to 13 ns at tt and 12 to 17 ns at ss_hot (schematic, commit 7e61479, read every two cycles).
A window long enough to settle and then measure, about 20 ns, is longer than the 16 ns of a fresh guess, so chaining saves nothing.

The bias settles with its own bandwidth after every step, whereas a fresh analysis starts with the bias at its DC point, where the ring runs within 0.2% of its settled frequency 1.5 ns after the start.
Nor did the time go into the operating point.
An operating point takes about 66 Newton iterations (0.2 s), and the start of the transient about 0.5 s, against about 10 ms for each of the 500 time points of a 16 ns guess.

Every guess therefore keeps its own analysis, but runs 8 ns instead of 16 ns, and both decks use KLU.
A guess reads the mean frequency over every whole cycle in its 8 ns.
The first cycle after the start runs fast and the next ones slow, so that mean stays within 0.25% of the last five cycles of a 16 ns guess (40 guesses of the runs at tt, tt seed 1, ss_hot seed 2 and ff_cold seed 3), with a mean error of 0.01%.
Reading only the cycles after 1 ns left the guesses 0.1% slow on average, which at tt moved vctrl up by 8 mV and the final ring frequency up by 0.24%, toward the 2% limit of the final run.
The final run is unchanged apart from KLU, which gives the same duty figures to the third decimal.

Run side by side with the previous testbench under ``signoff sim`` on the shared machine (commit 52ac61a, schematic), the testbench took 47.8, 61.3 and 65.3 s of CPU at tt, ss_hot and ff_cold against 88.9, 90.2 and 103.0 s.
At tt, tt seed 1, ss_hot seed 2 and ff_cold seed 3 it chose the same band as before, and every duty figure stayed within 0.012 percentage points.
The final run, about 3,600 time points at 200 steps a cycle, now takes half of the time, so a further saving must come from it.
