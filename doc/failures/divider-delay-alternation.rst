Feedback divider delay alternates between edges
===============================================

The divider delays for the loop model were first taken from a run of 48 ns, which held one output edge of each divider after the start-up window of 20 ns.
Runs of 48 ns and 60 ns gave feedback delays of 527.5 ps and 517.1 ps at tt with the same 10 ps step.
Over 100 ns the feedback divider at m = 1 gave 512.3, 527.5, 517.1 and 527.5 ps on its successive output edges, so its delay alternates by about 10 ps from one edge to the next (the first edge is start-up).
The reference divider gave 257.9 ps on every edge.
The modulo counter behind the feedback divider keeps toggling at m = 1 and most likely loads the output path differently on alternate edges.
The loop sees the alternation as a phase error that changes sign every comparison, and a bench that looks at one feedback edge can read either delay.

The block measurement now runs two comparison periods after a start-up window of 12 ns and takes the least delay over them.
Its step is 20 ps, which reads both delays about 4 ps longer than a 5 ps step and costs half as much as 10 ps (11 s at tt).

The cause was the modulo counter, which kept running at m = 1 although the output multiplexer
ignores it there. Its clock now comes through a NAND with the m = 1 select (``spice/fb_div.spice``),
so the counter stops at m = 1. A run of nine output edges at tt with a 5 ps step gave 511.1 ps on
every edge after the first (515.6 and 526.0 ps alternating before), and the reference divider
256.9 ps as before (schematic, hand run of the divider deck on commit da6792b's tree with the change).

The loop bench had taken each divider's delay from the first edge of its alignment run, whose 50 ps
step read them 10 to 15 ps long. It now takes them from the block measurement's divider deck at its
own k and m, with a 10 ps step that reads within about 2 ps of a 5 ps step.
