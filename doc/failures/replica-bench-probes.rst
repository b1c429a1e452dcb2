Replica bench gave no value on the extracted delay cell
=======================================================

In the clean-clone sign-off run of commit 04234b1 the replica_dc bench stopped at its operating point
with "no such device or model name m.xstatic.xsidep.xdiode.msky130_fd_pr__pfet_01v8_lvt", so rows
replica_low_gap and replica_diode_share had no value. The bench probed the diode and vbp load of one
side of the settled cell by their schematic names, and the extracted delay cell is flat, with its
devices renumbered and its fingers merged.

The bench now finds those devices in the netlist it simulates by their nets
(``irota.extraction.side_devices``): a diode is an lvt pfet with its gate on the output, a load one
with its gate on vbp, a tail an nfet on vbn, and each kind's currents and conductances are summed over
its devices. ngspice's @m[id] and [gm] of a device with m include the multiplier. The run of commit
81c9e56 gave a low gap of 0.46 mV and a diode share of 0.387 at tt (layout). The gap is now printed as
its size, since a ring minimum below the settled low level is as much a gap as one above it, and the
signed value as low_gap_signed_mv.
