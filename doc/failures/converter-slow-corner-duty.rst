Converter duty cycle low at ss_hot
==================================

With the follower converter that was tried, the converter testbench with seeds 1 to 5 gave 45.8% to 51.3% at ss_hot, against 48.0% to 52.1% at tt and ff_cold, with a nominal duty cycle of 48.5% at ss_hot and 50.0% to 50.3% at the other two corners.
The offset comes from the sink current, which sets the slew of the falling shifted level and so the moment the helper PMOS (Xhelpp, Xhelpn) starts each rising edge.
In the study on a recorded ring waveform, sinks of W=4 L=2 moved the ss_hot duty cycle from 49.4% to 48.5% against W=2 L=1, while tt moved by 0.4%.
The larger sinks were kept for their matching, so the row still failed at ss_hot, and a helper or sink ratio that tracks the corner is the fix still open.
