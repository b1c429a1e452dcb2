A start 11% slow at k = 4 does not lock within eight windows at ss_hot
======================================================================

The logic bench's start_off case closes the loop at k = 4 with the nearest band 11% slow at the preset
voltage and relock_en high, and the sequencer must lock without raising lost (the design review's
finding R9). The case scales the whole ring table so that the band just below 625 MHz at the preset
voltage runs at 0.89 of it, and moves the bands above to 15% fast.

At tt and ff_cold the loop locks 11.5 µs and 9.8 µs after closure, inside the eight windows (13.1 µs)
that the sequencer allows. At ss_hot it does not: the top bands' fine range there is 1.15 to 1.19 from
0.5 to 1.2 V, so the slow band reaches only 7.9% above the preset voltage within the control window,
and the model's loop needs vctrl near 1.39 V and about nine windows. The sequencer then raises
cal_fail, as it must for a loop that does not lock (logic bench, model parameters of commit 1628c39).

The real band map at ss_hot never closes a top band 11% off, because its top steps are 1.07 to 1.10
and the nearest band is then at most 5% from the target. The case stays in as a listed miss in
``signoff/pending``. A wider fine range in the top bands at the slow corner, or a pump current that
follows the band during acquisition, would let it lock.

With the model's parameters measured on the drawn and extracted ring, bias and leaves (recorded on
commit 1d1bff4), the case fails the same way at ss_hot, cal_fail high after the windows run out,
and passes at tt and ff_cold (11.5 and 9.8 µs after closure).
