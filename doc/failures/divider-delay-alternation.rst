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
