Converter duty spread from the lvt mirrors
==========================================

A study at tt with seed 1 drove 16 converters of each kind from a recorded 626 MHz ring node waveform, with the kit's mismatch left on in one device group only.
The lvt PMOS diode loads and their mirrors alone gave a duty spread of 2.7% (one sigma), the NMOS fold mirror 1.3%, the output inverter 0.4% and the input pair 0.14%, against 2.6% with every device mismatched.
The lvt PMOS has about three times the threshold spread per square root of area of the NMOS, and the slow folded node (mid) turns every percent of mirror current error into several picoseconds of edge shift.
Halving the PMOS widths (diode W=1, mirror W=2) lowered the spread to about 1.5% over eight samples, but moved the nominal duty to 52.3%.
Longer NMOS fold mirrors, a 1:3 PMOS mirror, a two-inverter output and a first inverter with resistive feedback (to hold mid near its trip point) all kept the spread between 1.7% and 4.8% over eight to ten samples, and the feedback inverter raised the current to 91 to 99 uA.
Sizing alone therefore does not bring the converter within the specification's 50 ± 3% under mismatch, and a stage that keeps the lvt PMOS out of the signal current path is still needed.
A converter with lvt NMOS followers into a cross-coupled stage, which uses no lvt PMOS, was then tried, and the note on converter attempts gives its results.
