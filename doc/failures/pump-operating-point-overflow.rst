Pump operating point overflowed the resistor model
==================================================

The first transient runs with the pump stopped on "out of range for ^" errors from the body of the xhigh_po sense resistor, raised while ngspice searched for the operating point. From all nodes at zero the reference loop starts with vbp at ground, so the Newton iterations drive the sense node far beyond the rails before they converge. The resistor model squares the voltage across it, which then overflows. A .nodeset of vbp near its bias (0.55 V) inside the pump makes the first iteration converge directly at every corner that was run. Operating points in DC sweeps converge the same way when each point is solved with op after an alter.
