Converter crowbar after the level shift
=======================================

The first follower converter that was tried fed the two shifted levels (shiftp, shiftn) into full CMOS inverters with a weak cross-coupled latch between their outputs.
In a study at tt that drove converters, each with a ring node's load, from a ring waveform recorded at 625 MHz, it drew 115 to 150 uA with the sinks at the reference current, and still 80 to 130 uA with them halved, against the 80 uA budget.
The shifted levels swing only between about 0.4 and 1.25 V, so neither device of those inverters turns fully off, and the latch fought the inverters on every edge.
With plain nfet_01v8 followers the levels sat lower still, and the same study gave a duty cycle of 47.2% with a spread of 2.7% (one sigma, ten samples, seed 1), against 48.7% and 0.76% with lvt followers.
The stage was then changed to an NMOS pull-down on each side with cross-coupled PMOS loads, plus a smaller PMOS on the same shifted level that starts the slow rising edge early and centres the duty cycle.
The same study then gave 50.9% with a spread of 0.71% (sixteen samples, seed 1) at 61 uA.
