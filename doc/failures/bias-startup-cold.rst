Start-up held on at ss and -40 C
================================

A power-up transient of the bias alone (supply ramped in 1 us) at ss, -40 C, 1.71 V with res high left the start node at 1.70 V and the reference at 78 uA instead of 22 uA.
The pull-up had been made two pfet_01v8 of w=1.5 l=6 in series, to leave the narrow w=0.42 l=20 bin whose Pclm turned negative under mismatch at ss_hot (the line testbench, sample 2).
That pull-up sources about 1.2 uA at -40 C, while the sensor nfet_01v8 (w=8 l=0.5), driven by refb at 0.53 V, sank under 0.2 uA, so the injector stayed on.
The sensor is now nfet_01v8_lvt w=10 l=0.5.
The same transient then releases the start node to under 6 mV at tt, ss_hot, ff_cold, ss at -40 C and ff at 125 C, and at ss_hot with mismatch seed 2.
