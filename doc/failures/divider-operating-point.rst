Feedback divider's operating point from logic levels
====================================================

Every analysis of the ring search fell back to dynamic gmin stepping, about 2,000 Newton iterations,
and so did the whole line deck and the whole core. The feedback divider is the cause in the ring
deck: with a guess for its nodes alone, taken from a solved operating point, direct iteration
converged in about 200 iterations.
Each stage of the divider feeds its output back to its own input through a dynamic node, and with the
clock held high that node is set only by leakage. The DC solution therefore has the stages between
the rails (at tt the first stage's output at 0.39 V and its dynamic node at 0.90 V).

Guesses made from logic levels did not help. Every stage's output low and its internal nodes at the
matching rails, every stage's output high, or the dynamic nodes alone at the supply, each still took
1,800 to 2,100 iterations of gmin stepping. An initial condition on the same nodes, which the analysis
then holds, took 1,400. Raising the DC iteration limit (itl1) to 300 and to 1,000 left gmin stepping in
place as well.

The search now runs the ring deck for 20 ps first, takes the divider's operating point from its log
and gives it to every analysis of the search as a .nodeset (``irota.decks.divider_probe``). The
divider's solution does not depend on band or vctrl, since the start holds its clock at a rail.
