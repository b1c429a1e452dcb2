Line testbench at a 30 ps step
==============================

The whole line deck runs its 26 ns at a 20 ps maximum step, and at that step nearly every time point
is set by the limit, so a longer step would cut its transient in proportion.
At tt, seed 1, the deck was run at 30 ps with everything else unchanged.
Its ring read 312.035 MHz instead of 312.247 MHz, so the scale to lock moved by 0.07%, and the line's
own edges moved too: step 2 came out at 129.248 ps instead of 128.509 ps and the worst step error at
71.005 ps instead of 71.491 ps.
Trap integration at 30 ps moves the steps by up to 0.85 ps, against the 0.3 ps that a cheaper deck may
change them, so the line deck keeps its 20 ps step.
