"""Filter preset testbench: settling from either rail."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from irota import ngspice  # noqa: E402

VPRE = 0.85
SOURCE_OHMS = 2000
START = 10e-9
HOLD = 256 / 78.125e6
TOLERANCE = 0.010


def deck(folder, vdd):
    """Two filters, one charged to each rail, preset from one driven edge."""
    return f"""* Filter preset settling
{ngspice.header()}
{ngspice.netlist('filter')}
.option method=trap

* drive inverter
.subckt drive in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* supplies and preset edge
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vpreset presetsrc 0 PULSE({{vdd}} 0 {START} 100p 100p 1 2)
Xdrive presetsrc preset vdd vss drive

* preset voltage through its source impedance
Vpre presetvoltage 0 {VPRE}
Rlow presetvoltage vprelow {SOURCE_OHMS}
Rhigh presetvoltage vprehigh {SOURCE_OHMS}

* filters charged to either rail
Xlow vctrllow preset vprelow vdd vss filter
Xhigh vctrlhigh preset vprehigh vdd vss filter
.ic v(vctrllow)=0 v(xlow.zero)=0 v(vctrlhigh)={vdd} v(xhigh.zero)={vdd}

.control
tran 1n {START + 4e-6}
wrdata {folder / 'preset.txt'} v(vctrllow) v(xlow.zero) v(vctrlhigh) v(xhigh.zero)
.endc
"""


def settle_time(time, signals):
    """Time after the preset edge from which every signal stays within the tolerance of VPRE."""
    outside = numpy.zeros_like(time, dtype=bool)
    for signal in signals:
        outside |= numpy.abs(signal - VPRE) > TOLERANCE
    if outside[-1]:
        raise ValueError("not settled by the end of the run")
    last = numpy.nonzero(outside)[0]
    return (time[last[-1] + 1] - START) if len(last) else 0.0


def main():
    where = ngspice.corner()
    folder = ngspice.workdir("filter")
    print(f"filter preset bench at {where['name']}", flush=True)
    ngspice.run(deck(folder, where["vdd"]), folder, "preset")

    # settle on vctrl and on the capacitor plate behind the resistor
    data = numpy.loadtxt(folder / "preset.txt")
    time = data[:, 0]
    low_vctrl, low_plate, high_vctrl, high_plate = data[:, 1], data[:, 3], data[:, 5], data[:, 7]
    from_low = settle_time(time, [low_vctrl, low_plate])
    from_high = settle_time(time, [high_vctrl, high_plate])

    # check the error where the sequencer lets go
    release = numpy.searchsorted(time, START + HOLD)
    error = max(abs(signal[release] - VPRE) for signal in (low_vctrl, low_plate, high_vctrl, high_plate))

    print(f"preset_settle_us_from_low = {from_low * 1e6:.3f}")
    print(f"preset_settle_us_from_high = {from_high * 1e6:.3f}")
    print(f"preset_error_mv_at_release = {error * 1e3:.2f}")


if __name__ == "__main__":
    main()
