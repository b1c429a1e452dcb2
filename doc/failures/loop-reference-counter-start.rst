Reference divider's first edge 100 ns late in the loop bench
============================================================

The first transistor run of the closed loop found no divided reference edge in its 81 ns alignment run, so the alignment failed.
From its DC operating point the reference divider's counter started at a count of 30, and it counts down to 1 before it reloads k, so its first output edge came after about 96 ns.
The divider is correct, since any power-up count reaches the reload within 31 input cycles, but a loop bench that starts in lock cannot wait that long.
The bench now starts the counter at a count of one with an initial condition on its state nodes, as a reset would, and the first divided edge comes at 26 ns.
A reset input for the divider, driven by the control logic, would remove the 100 ns start-up in the product as well.
