Converter bench off 625 MHz at the cold slow crossing
=====================================================

After its guesses became 8 ns long, the converter bench's final run landed 1.0 to 1.4% above 625 MHz at every corner and sample of the sign-off run of commit 0ae328c, and 2.0% above (637.6 MHz) at ss, −40 °C, 1.71 V in ``make crossings``, where the bench stopped at its 2% check.
The guesses run at 50 steps a cycle, which reads the ring about 1.2% slow (the same effect as in the note on the ring bench's coarse step), so the vctrl taken from them runs the ring fast at the final step of 200 a cycle.
The bench now runs four cycles at the final step from the guessed vctrl and moves vctrl by the guesses' slope when that reads more than 0.3% off, before the final run.
At ss, −40 °C the final run then read 623.8 MHz, and in the clean-clone sign-off run of commit 06662e7 every final run read 624.3 to 625.3 MHz.
