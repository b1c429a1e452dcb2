Model against the transistor run off by 18% from the ring's open-loop frequency
================================================================================

The loop bench first held the model's ring table to the band and vctrl search, so the model's ring ran
at exactly 312.5 MHz at the preset vctrl. Against the transistor run at tt the model's phase-error
response then differed by 18.2% of the 505.5 ps step after ten comparisons (schematic, the transistor
run of the sign-off configuration at commit 996b80a, model parameters measured by hand at tt). The
transistors corrected about 55 ps a comparison where the model corrected 46.

The whole core's ring runs faster than the search deck's at the same vctrl. Between the start of the
transistor run and its first comparison after enable, with the loop still open, it ran at 312.612 MHz,
0.036% fast, which is 9 ps of phase a comparison. The search deck holds the ring and bias alone with
another time step, and the line and the pump load the bias in the whole core.

The model now starts from the transistor run's measured state: the lag at the first comparison after
enable, vctrl and the C1 node at that edge, and the ring's frequency over the open-loop cycles before
it, measured from edge times, to which the model's ring table in the preset band is scaled. The same
data then gave a difference of 5.3%, and the loop bench at tt with the 12.8 kohm filter 5.8%.
