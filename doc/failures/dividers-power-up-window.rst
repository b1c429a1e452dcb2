Divider windows too short at the cold slow crossing
===================================================

The dividers bench gives each reference setting only the input cycles that its drawn power-up count needs before three whole output periods.
In ``make crossings`` at ss, −40 °C, 1.71 V (commit ac20358) it reported k = 5, 9 and 12 at 312.5 MHz and k = 20 at 50 and 400 MHz with one or two whole output periods where three were needed, while every period it did see held exactly k input edges.
The drawn state bits are initial conditions on the counter's nodes, and at that point some of them settle to another count before the first input edge, so the first output edge comes later than the drawn count says.
A setting whose window holds too few periods is now run again, in one more deck, over the window of the longest power-up count (31), and only that run is judged for it.
A wrong ratio is never run again.
Run by hand at ss, −40 °C after the change, the bench ran k = 5, 9 and 12 and the k = 20 range case again and found every ratio right; at tt it ran nothing again.
