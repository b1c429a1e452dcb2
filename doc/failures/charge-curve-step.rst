Net charge a comparison off by 0.5 fC at a fixed step
=====================================================

The first charge curve for the loop model ran the PFD and the pump at code 8 for 24 comparisons with a largest step of 50 ps.
Against the same deck with a 10 ps step it read the charge at zero lag as 0.97 fC instead of 1.48 fC, and the lags set to ±100 ps and ±200 ps as 102 ps and 202 ps at the PFD's inputs.
At 16 µA, 0.5 fC is the charge of 31 ps of phase error, more than the curve must resolve near lock.
A 20 ps step came within 0.025 fC but took 34 s at tt.

The deck now lets the truncation error set the step around the edges, with ``trtol=0.3``, and allows steps of up to 400 ps between them.
That reads every charge within 0.025 fC and every lag within 0.4 ps of the 10 ps run at tt, in about 8 s.
A 200 ps step with the default trtol was 0.13 fC off at zero lag.
