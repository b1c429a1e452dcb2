#!/usr/bin/env python3
"""Replica and cell low level"""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from irota import extraction, measure, ngspice, waveform  # noqa: E402

TARGET = 312.5e6
BANDS = (0, 1, 2)
WINDOW = (0.5, 1.2)
GUESSES = [0.6, 1.0]
CYCLES = 8
NAMES = ["v(xring.p1)", "v(xring.n1)", "i(vsupply)"]


def deck(folder, points, name, band):
    logic_high = ngspice.corner()["vdd"]
    runs = "".join(f"""
alter vcontrol dc={vctrl:.5f}
tran {1 / TARGET / 50:.4g} {(CYCLES + 6) / TARGET:.4g}
wrdata {folder}/{name}{index}.txt v(xring.p1) v(xring.n1) i(vsupply)
""" for index, vctrl in enumerate(points))
    side = extraction.side_devices(extraction.bench_netlist())
    probes = " ".join(f"@m.xstatic.{path}[{value}]" for kind in ("diode", "load") for path in side[kind]
                      for value in ("id", "gm", "gds"))
    tails = " ".join(f"@m.xstatic.{path}[id]" for path in side["tail"])
    hop, _ = extraction.line_hop()
    return f"""* Replica, settled cell and ring at the 200 ps setting
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias", "tap_mux", "ring")}
.option method=trap
vsupply vdd 0 {{vdd}}
vcontrol vsource 0 dc 0.85
rcontrol vsource vctrl 1k
ccontrol vctrl 0 2.5p
vband0 bandsource0 0 dc {logic_high * (band & 1)}
vband1 bandsource1 0 dc {logic_high * ((band >> 1) & 1)}
vband2 bandsource2 0 dc {logic_high * ((band >> 2) & 1)}
rband0 bandsource0 band0 1k
rband1 bandsource1 band1 1k
rband2 bandsource2 band2 1k
xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
xdivider ck0 0 0 0 0 dividerout vdd 0 tap_mux

* hold a settled line node, the second of two held cells
vheld held 0 dc 0.9
vstatic vddstatic 0 {{vdd}}
xlead vddstatic held leadp leadn vbn vbp vddstatic 0 delay_cell
xstatic leadp leadn staticp staticn vbn vbp vddstatic 0 delay_cell
xstaticconv staticp staticn staticck vbc vddstatic 0 converter
{hop}cstaticp staticp 0 {{line_hop_ground}}
cstaticn staticn 0 {{line_hop_ground}}
cstaticx staticp staticn {{line_hop_pair}}
.ic v(xring.p0)=1.8 v(xring.n0)=1.0

.control
set wr_singlescale
set wr_vecnames
{runs}
op
print v(staticn) v(vbp) v(vbn) v(xbias.rep) v(xbias.low)
print {probes}
print {tails}
print i(vsupply)
.endc
"""


def frequencies(folder, name, count):
    found = []
    for index in range(count):
        data = waveform.read_wrdata(folder / f"{name}{index}.txt", NAMES)
        found.append(measure.frequency(data.time, data["v(xring.p1)"] - data["v(xring.n1)"], 0.0, CYCLES))
    return found


def main():
    folder = ngspice.workdir("replica_dc")
    print(f"replica_dc: corner {ngspice.corner()['name']}", flush=True)

    # Find vctrl for 312.5 MHz from two points, in the lowest band that holds it inside the control window
    for band in BANDS:
        ngspice.run(deck(folder, GUESSES, "guess", band), folder, "guess")
        low, high = frequencies(folder, "guess", 2)
        if high <= low:
            raise measure.MeasureError(f"band {band} does not speed up with vctrl")
        vctrl = GUESSES[0] + (TARGET - low) * (GUESSES[1] - GUESSES[0]) / (high - low)
        print(f"replica_dc: band {band} needs vctrl {vctrl:.4f} V for 312.5 MHz", flush=True)
        if WINDOW[0] <= vctrl <= WINDOW[1]:
            break
    else:
        raise measure.MeasureError(f"no band of {BANDS} holds 312.5 MHz inside vctrl {WINDOW[0]} to {WINDOW[1]} V")

    # Run the ring there and take the operating point
    log = ngspice.run(deck(folder, [vctrl], "final", band), folder, "final")
    found = {name.lower(): float(number) for name, number in
             re.findall(r"(?m)^\s*(\S+) = ([-+0-9.eE]+)\s*$", log)}
    data = waveform.read_wrdata(folder / "final0.txt", NAMES)
    frequency = measure.frequency(data.time, data["v(xring.p1)"] - data["v(xring.n1)"], 0.0, CYCLES)
    last = data.time > data.time[-1] - CYCLES / frequency
    ring_min = float(data["v(xring.p1)"][last].min())
    span = data.time[last]
    power = -np.trapezoid(data["i(vsupply)"][last], span) / (span[-1] - span[0]) * ngspice.corner()["vdd"]

    # Sum each kind's devices, since an extracted cell holds its fingers as several devices
    side = extraction.side_devices(extraction.bench_netlist())

    def total(kind, value):
        try:
            return sum(found[f"@m.xstatic.{path}[{value}]"] for path in side[kind])
        except KeyError as missing:
            raise measure.MeasureError(f"the operating point printed no {missing}") from None

    diode, load = total("diode", "id"), total("load", "id")
    conductance = total("diode", "gm") + total("diode", "gds") + total("load", "gds")
    settled = found["v(staticn)"]
    vdd = ngspice.corner()["vdd"]
    print(f"band = {band}")
    print(f"vctrl_v = {vctrl:.4f}")
    print(f"ring_f_mhz = {frequency / 1e6:.2f}")
    print(f"tail_ua = {total('tail', 'id') * 1e6:.1f}")
    print(f"vbp_v = {found['v(vbp)']:.4f}")
    print(f"vbn_v = {found['v(vbn)']:.4f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"swing_v = {vdd - settled:.4f}")
    print(f"diode_share = {abs(diode) / (abs(diode) + abs(load)):.4f}")
    print(f"low_conductance_us = {conductance * 1e6:.1f}")
    print(f"ring_min_v = {ring_min:.4f}")
    print(f"settled_low_v = {settled:.4f}")
    # Either sign is a gap between ring and line, so the row takes its size
    print(f"low_gap_signed_mv = {1000 * (ring_min - settled):.2f}")
    print(f"low_gap_mv = {1000 * abs(ring_min - settled):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError, KeyError) as error:
        print(f"replica_dc: {error}", file=sys.stderr)
        sys.exit(1)
