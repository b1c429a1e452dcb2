Whole-core operating point not found at tt
==========================================

Once the pump stayed biased while disabled, the loop bench's transistor run at tt stopped at its first
analysis: direct iteration, both kinds of gmin stepping and source stepping all failed, and the
transient operating point ended with "timestep too small". The last iterate showed the pump's
vref divider out of order (its nodes at 0.40, 0.40, 0.52 and 1.03 V from the bottom up), which no
chain of resistors can give at DC. The divider and the auxiliary bias were of res_xhigh_po, whose body
resistance is an expression of the voltage across it, and the old pump had switched the reference
loop off in the DC solution, so the divider had never been solved with the loop around it. Every pump
resistor is now res_high_po, a linear model with the temperature coefficient that ngspice applies.

The deck then converged only by true gmin stepping, after dynamic gmin stepping failed, so its
operating point is still close to failing. Metering the blocks through zero-volt sources in series
with one supply was enough to tip it: the same deck with each block on its own supply source
converged, and that form is used. The run that showed the failure was the loop bench at tt on the
commit that first held the PFD cleared (1faf136).
