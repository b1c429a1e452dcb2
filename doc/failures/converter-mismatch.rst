Converter duty cycle under mismatch
===================================

With mismatch (IROTA_SEED=1) at tt, the converter testbench gave duty cycles from 47.8% to 59.0% over the eight ring converters at 631 MHz, against 50.08% without mismatch.
The folded output node (mid) slews slowly between the up and down mirror currents (about 40 uA into the inverter gate), so any mirror or inverter offset turns into a large shift of its crossing time.
A copy with mirror and load devices of two to four times the area, at the same current, made the spread worse (42.8% to 69.3% over eight sine-driven samples, against 45.7% to 54.3% for the present sizes), because the larger devices slowed mid further.
The specification's 50 ± 3% row is therefore not met under mismatch, and a faster output stage (more current at mid, or a complementary self-biased input stage) is the fix still open.
With the reference and load changes for the band coverage, the same testbench at tt with seed 1 gives 48.5% to 54.9% at 626 MHz in band 5, so the row is still unmet.
