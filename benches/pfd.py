"""PFD testbench: reset pulse, edge delay and dead zone."""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from irota import loopstart, measure, ngspice, waveform  # noqa: E402

PERIOD = 12.8e-9
CYCLES = 3
OFFSETS_PS = [0, 10, -10, 50, -50, 2, -2]
VCTRL = 0.85
START_OFFSETS_PS = [500, -500]
ENABLE = 2e-9 + 1.5 * PERIOD

DRIVE = """* drive inverter
.subckt drive in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""


def deck(folder):
    """Both inputs behind inverters, the pump as load, one run per phase offset."""
    runs = []
    for index, offset in enumerate(OFFSETS_PS):
        runs.append(f"alterparam offset={offset * 1e-12}\nreset\ntran 10p {CYCLES * PERIOD}\n"
                    f"wrdata {folder / f'offset{index}.txt'} v(refin) v(fbin) v(up) v(upb) v(dn) v(dnb)")
    return f"""* PFD dead zone and reset pulse
{ngspice.header()}
{ngspice.netlist('pfd', 'pump')}
.option method=trap klu
.param offset=0

{DRIVE}
* supplies and edges
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Vref refsrc 0 PULSE({{vdd}} 0 2n 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
Vfb fbsrc 0 PULSE({{vdd}} 0 {{2n + offset}} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
Xdref refsrc refin vdd vss drive
Xdfb fbsrc fbin vdd vss drive

* detector loaded by the pump
Xpfd refin fbin vdd up upb dn dnb vdd vss pfd
Xpump up upb dn dnb vss vss vdd vss vdd vctrl vdd vss pump
Vctrl vctrl 0 {VCTRL}

.control
{chr(10).join(runs)}
.endc
"""


def start_deck(folder, offset, name):
    """Disabled at first with the lagging input's latch set, as a DC solution can leave it, then enabled."""
    latch, state = ("xfb", "dnstate") if offset > 0 else ("xref", "upstate")
    return f"""* PFD start from a set latch
{ngspice.header()}
{ngspice.netlist('pfd', 'pump')}
.option method=trap klu

{DRIVE}
* supplies, enable and edges
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ven ensource 0 PULSE(0 {{vdd}} {ENABLE} 100p 100p 1 2)
Ren ensource en 1k
Vref refsrc 0 PULSE({{vdd}} 0 2n 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
Vfb fbsrc 0 PULSE({{vdd}} 0 {2e-9 + offset * 1e-12} 100p 100p {PERIOD / 2 - 100e-12} {PERIOD})
Xdref refsrc refin vdd vss drive
Xdfb fbsrc fbin vdd vss drive

* detector loaded by the pump
Xpfd refin fbin en up upb dn dnb vdd vss pfd
Xpump up upb dn dnb vss vss vdd vss vdd vctrl vdd vss pump
Vctrl vctrl 0 {VCTRL}
.ic v(xpfd.{state})={{vdd}} v(xpfd.{latch}.eval)=0

.control
tran 10p {2e-9 + 3.5 * PERIOD}
set wr_singlescale
set wr_vecnames
wrdata {folder / f'{name}.txt'} v(refin) v(fbin) v(up) v(dn) v(en)
.endc
"""


def start(folder, level, offset, name):
    """First comparison after enable, and the longest pulse while disabled, from a set latch."""
    ngspice.run(start_deck(folder, offset, name), folder, name)
    names = ["v(refin)", "v(fbin)", "v(up)", "v(dn)", "v(en)"]
    data = waveform.read_wrdata(folder / f"{name}.txt", names)
    time = data.time
    enable = measure.crossings(time, data["v(en)"], level, "rise")
    if len(enable) != 1:
        raise measure.MeasureError(f"{name}: found {len(enable)} enable edges, need 1")
    found = loopstart.first_comparison(time, data["v(up)"], data["v(dn)"],
                                       measure.crossings(time, data["v(refin)"], level, "rise"),
                                       measure.crossings(time, data["v(fbin)"], level, "rise"), enable[0], level)

    # Pulses while disabled, after the hold has cleared the latch
    held = max(loopstart.high_time(time, data[vector], level, 1e-9, enable[0]) for vector in ("v(up)", "v(dn)"))
    return found, held


def crossings(time, signal, level, rising):
    """Times where signal crosses level in one direction, linearly interpolated."""
    above = signal > level
    found = numpy.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    return time[found] + (level - signal[found]) * (time[found + 1] - time[found]) / (signal[found + 1] - signal[found])


def last_pulse(time, signal, level):
    """Width of the last complete high pulse."""
    rises = crossings(time, signal, level, True)
    falls = crossings(time, signal, level, False)
    if len(rises) == 0:
        raise ValueError("no rising edge")
    falls = falls[falls > rises[-1]]
    if len(falls) == 0:
        raise ValueError("pulse did not end")
    return rises[-1], falls[0] - rises[-1]


def main():
    where = ngspice.corner()
    folder = ngspice.workdir("pfd")
    print(f"pfd bench at {where['name']}, {len(OFFSETS_PS)} offsets", flush=True)
    ngspice.run(deck(folder), folder, "pfd")

    # read every run
    level = where["vdd"] / 2
    response = {}
    for index, offset in enumerate(OFFSETS_PS):
        data = numpy.loadtxt(folder / f"offset{index}.txt")
        # wrdata writes a time column before every vector
        time = data[:, 0]
        refin, up, upb, dn = data[:, 1], data[:, 5], data[:, 7], data[:, 9]
        up_start, up_width = last_pulse(time, up, level)
        dn_start, dn_width = last_pulse(time, dn, level)
        response[offset] = (up_width - dn_width) * 1e12
        print(f"  offset {offset:+4d} ps: up {up_width * 1e12:7.1f} ps, down {dn_width * 1e12:7.1f} ps", flush=True)
        if offset == 0:
            reset_pulse = (up_width + dn_width) / 2 * 1e12
            ref_edge = crossings(time, refin, level, True)
            edge_delay = (up_start - ref_edge[ref_edge < up_start][-1]) * 1e12
            skew = (crossings(time, upb, level, False)[-1] - up_start) * 1e12

    # fit the gain and look for a dead zone
    offsets = numpy.array([offset for offset in OFFSETS_PS if offset != 0], dtype=float)
    measured = numpy.array([response[offset] - response[0] for offset in OFFSETS_PS if offset != 0])
    gain = float(numpy.polyfit(offsets, measured, 1)[0])
    weak = [abs(offset) for offset, value in zip(offsets, measured) if value * offset < 0.5 * offset * offset]
    deadzone = max(weak) if weak else 0.0

    # start from a set latch with each sign of phase error
    starts = []
    for index, offset in enumerate(START_OFFSETS_PS):
        print(f"  start from a set latch, offset {offset:+d} ps", flush=True)
        starts.append(start(folder, level, offset, f"start{index}"))

    print(f"reset_pulse_ps = {reset_pulse:.1f}")
    print(f"edge_delay_ps = {edge_delay:.1f}")
    print(f"output_skew_ps = {skew:.1f}")
    for offset in OFFSETS_PS:
        if offset:
            name = f"{'p' if offset > 0 else 'm'}{abs(offset)}"
            print(f"updn_ps_{name} = {response[offset] - response[0]:.2f}")
    print(f"gain_ps_per_ps = {gain:.3f}")
    print(f"deadzone_ps = {deadzone:.0f}")
    for offset, (found, held) in zip(START_OFFSETS_PS, starts):
        name = f"{'p' if offset > 0 else 'm'}{abs(offset)}"
        print(f"start_net_ps_{name} = {found.net * 1e12:.1f}")
        print(f"start_lag_ps_{name} = {found.lag * 1e12:.1f}")
    worst = max((found for found, _ in starts), key=lambda found: abs(found.error_pct))
    print(f"start_error_pct = {worst.error_pct:.2f}")
    print(f"held_pulse_ps = {max(held for _, held in starts) * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError, ValueError) as error:
        print(f"pfd: {error}", file=sys.stderr)
        sys.exit(1)
