Converter current when switched off
===================================

In the follower converter that was tried, a DC operating point at tt with vbc at ground and the inputs 0.84 V apart showed 72 uA in the switched-off converter.
Both followers drew from one switched drain, so the clamp that lifts shiftn to VDD drove current backwards through that follower, across the shared drain and down through the other follower into the clamp holding shiftp at ground.
Each follower was given its own drain switch, and the same operating point gives 1.4 nA.
