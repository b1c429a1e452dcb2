Line trim in one paused transient
=================================

The whole line deck solves its operating point again for every trim pass, and that operating point costs about 27 s of the 85 s pass at tt, because the ring held by its initial condition needs dynamic gmin stepping (about 1,950 Newton iterations).
To save it, the trim was run as one transient, paused after each measuring window with ngspice's stop and resume, with vctrl moved during the pause and the next window opened 10 ns later.
At tt, seed 1, the second window read 312.967 MHz where a fresh pass at the same vctrl reads 312.525 MHz, so about a quarter of the move had not yet reached the ring, and a third window overshot to 312.402 MHz.
The bias behind the line's extra gate load follows a vctrl move in tens of nanoseconds, so a window that waits for it costs as much as a fresh pass, and the run took 330 s of one core instead of 281 s.
The trim keeps its fresh passes.
Neither an initial condition on all sixteen ring nodes nor other gmin or source stepping settings made the operating point cheaper.
