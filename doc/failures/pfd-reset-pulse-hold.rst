Reset pulse too long after the enable hold was added
====================================================

Holding both latches cleared while pump_en is low added a NAND input to the reset driver and a
reset-gated device in each latch's precharge. The PFD testbench at ss_hot then measured a reset pulse
of 304 ps against the 300 ps bound (ff_cold 182 ps, tt 229 ps). The new gates loaded the two nets of the
reset loop: the reset driver's stack devices of 2 µm on the node that detects both latches set, and the
1 µm precharge cut-off devices on the reset net. The stack devices were made 1 µm and the cut-off
devices and the enable pull-up 0.42 µm, since none of them times an edge. The same testbench then gave
210.1 ps at tt, 280.6 ps at ss_hot and 166.5 ps at ff_cold (commit dcbb0cd, schematic).
