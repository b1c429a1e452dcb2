Wrong-sign correction at loop closure
=====================================

In the sign-off run of commit 0b986a4 the loop bench's transistor run at ff_cold pulled vctrl down by
213 mV over ten reference cycles, although the feedback lagged by 482 ps. The DC solution had left
the PFD's feedback latch set, so the first divided reference edge ended a down pulse, and the PFD read
the lag as a 25.1 ns lead in every period. The same runs at tt and ss_hot corrected with the right
sign, but the pump had held its down mirror gate at 0 V while disabled. That gate took about 200 ns at
ff_cold and over 260 ns at ss_hot to come up, so those corrections were made by an almost up-only
pump. In the product the PFD's state at loop closure is just as arbitrary.

pump_en now goes to the PFD, whose reset is held while it is low, so both latches are cleared until
the loop closes. The pump has no enable of its own. Its sources stay biased at all times and steer
into the dump node, which the buffer holds at vctrl, so both currents are final when the first
comparison comes. The first comparison is checked in three benches: the PFD testbench starts
disabled with the lagging input's latch set and compares the first net pulse with the phase error,
the pump testbench compares both source currents over the first comparison after enable with their
final values, and the loop bench does both in the transistor run and counts the run as started in
lock only when the pulse is within 10% and both currents within 2%.

With these changes the loop bench at ff_cold (commit dcbb0cd, schematic, no mismatch) gave a net up
pulse of 520.2 ps at the first comparison for a 501.0 ps lag (3.8%), both pump currents within 0.02%
of final, a vctrl change of +1.2 mV over ten cycles and a step mean of 200.66 ps, and the run counts as
locked. At ss_hot the same figures were 511.4 ps for 502.1 ps (1.8%), 0.03% and 199.40 ps.
