Slow replica amplifier on vbp
=============================

The first bias AC testbench at tt gave 45 MHz from vctrl to the tail current but only 15.9 MHz to vbp in band 0, at the edge of the 15 MHz the loop needs.
vbp carries the gates of 78 load devices (about 1.3 pF), and the replica amplifier ran at 40 uA with a W=10 L=0.5 input pair.
The same design left 24 mV between the replica and its low-level reference in band 7 at vctrl 1.2 V, which widened the swing and slowed the ring at the top of its range.
The amplifier now runs at 80 uA with a W=40 L=1 lvt input pair and a W=8 L=2 mirror, giving 30 MHz to vbp and under 10 mV of replica error at tt.
