Partial guesses for the line deck's operating point
===================================================

The whole line deck at tt, seed 1, spent 15 s of its 64 s on dynamic gmin stepping (about 1,860
iterations). A .nodeset of every node from the deck's own operating point let direct iteration
converge in 7 iterations, so guesses from the search's operating point were tried in parts.

None of these parts was enough at tt: the ring, bias and feedback divider without the line (213
nodes), every node outside the line, the line's own nodes (495), or the idle segments with only one
of the bias and the divider. The bias, the divider and the idle segments together converged in about
200 iterations. An idle segment has its bias nets pulled to vss and its cells' outputs pulled to the
supply, while its tails and converters float on leakage, and direct iteration does not find that
state unaided. At ss_hot, seed 1, the same guess still took gmin stepping, and it converged only
with the running cells and converters of the line as well. Those are replicas of the ring's cells on
the same bias, so the ring's low level, tail and last converter from the search now stand for them.
The whole core in the loop testbench needs the same, and at ss_hot also the pump and filter, so its
alignment run keeps every block but the line.

At ff_cold, seed 3, no guess helps. Even the deck's own operating point, without the nets at the top
level, left dynamic gmin stepping failing and true gmin stepping to finish (about 3,500 iterations, as
without a guess), and a higher DC iteration limit changed nothing. The guess made that stepping take
about two thirds longer (35 s against 21 s), and the whole core's took a quarter longer, so no deck is
guided below 0 °C.
