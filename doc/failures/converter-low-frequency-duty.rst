Converter duty cycle at the bottom of the range
===============================================

With the follower converter that was tried, a run of the converter testbench retargeted to 290 MHz (band 0, vctrl 0.51 V, tt, no mismatch) gave 43.9% on every ring converter, against 50.0% to 50.2% at 625 MHz.
The output's rising edge is timed by the fast pull-up of one follower, while its falling edge waits for the slew-limited fall of that follower's shifted level and the helper PMOS it drives.
The helper was sized to cancel this difference at 625 MHz, and with the slower input edges at 290 MHz the two paths no longer match.
The specification's duty row applies at 625 MHz only, but a stage that times both output edges from the same kind of input edge is the fix still open.
