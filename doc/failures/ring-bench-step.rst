Ring testbench reading slow from a coarse time step
===================================================

The ring testbench took a time step of one fortieth to one fiftieth of a guessed period, and measured four or five cycles after two cycles of settling.
Against a reference run at tt with a hundredth of a period and eight cycles after three of settling, it read every band 0.6 to 1.5% slow (1.1% on average), so the floors it reported were optimistic by about that much.
The error comes from trap integration with a coarse step, not from settling: a hundredth of a period with only three cycles after one and a half of settling came within 0.2% of the reference, and the testbench now uses that (commit of this note, testbench ring at tt).
Each ring run then takes about 110 to 135 s of one core instead of about 65 s, and the crossing testbench runs only the two ends of the control window to save a third of its time.
