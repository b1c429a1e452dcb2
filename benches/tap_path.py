#!/usr/bin/env python3
"""Tap path testbench: each mux select through the trigger buffer, and the trigger receiver."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from irota import ngspice  # noqa: E402

SELECTS = [1, 2, 3]
# Search windows for the rising and falling edges of the sources
RISE_AFTER = 0.5e-9
FALL_AFTER = 2.5e-9

COMMON = """
.option method=trap klu
Vdd vdd 0 {vdd}
Vss vss 0 0
Vedge edge 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Vtrig trig 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Vbn vbn 0 0.7
Vbp vbp 0 1.0

* converter output stage and its predriver
.subckt tap_source a y vdd vss
Xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* two dummy mux inputs and three tap wires
.subckt tap_node a vdd vss
Xd1 a a a vss vss dummy1 vdd vss tap_mux
Xd2 a a a vss vss dummy2 vdd vss tap_mux
Cw a vss 9f
.ends

* pad driver for the trigger input
.subckt trigger_pad a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
"""


def deck():
    lines = ["* Tap path testbench", ngspice.header().rstrip(),
             ngspice.netlist("tap_mux", "trig_buf", "receiver", "delay_cell").rstrip(), COMMON]

    # Drive the selected input with edges and hold the others quiet
    for m in SELECTS:
        for j in SELECTS:
            lines.append(f"Xs{m}_{j} {'edge' if j == m else 'vss'} tap{m}_{j} vdd vss tap_source")
            lines.append(f"Xn{m}_{j} tap{m}_{j} vdd vss tap_node")
        select = " ".join("vdd" if m >> bit & 1 else "vss" for bit in range(2))
        lines.append(f"Xm{m} tap{m}_1 tap{m}_2 tap{m}_3 {select} mux{m} vdd vss tap_mux")
        lines.append(f"Xb{m} mux{m} trig{m} vdd vss trig_buf")
        lines.append(f"Cl{m} trig{m} vss 50f")

    # Receive the trigger into the launch cell with its wire loads
    lines += ["Xpad trig trig_in vdd vss trigger_pad", "Xrx trig_in lp0 ln0 vdd vss receiver",
              "Xlaunch lp0 ln0 lp1 ln1 vbn vbp vdd vss delay_cell",
              "Cwp0 lp0 vss 10f", "Cwn0 ln0 vss 10f", "Cwp1 lp1 vss 10f", "Cwn1 ln1 vss 10f"]

    probes = ["v(trig_in)", "v(lp0)", "v(ln0)"]
    probes += [f"v(tap{m}_{m})" for m in SELECTS] + [f"v(trig{m})" for m in SELECTS]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes),
              "tran 2p 6n", f"wrdata tap_path.txt {' '.join(probes)}", ".endc"]
    return "\n".join(lines) + "\n"


def crossing(time, wave, level, rising, after=0.0):
    """Interpolated time of the first crossing of level in the given direction after a time."""
    side = wave > level if rising else wave < level
    index = np.nonzero(~side[:-1] & side[1:] & (time[1:] > after))[0]
    if len(index) == 0:
        raise ValueError("no crossing")
    i = index[0]
    return time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])


def edge_time(time, wave, supply, rising, after):
    """10 to 90 percent transition time of the first edge after a time."""
    low, high = 0.1 * supply, 0.9 * supply
    first = crossing(time, wave, low if rising else high, rising, after)
    return crossing(time, wave, high if rising else low, rising, first) - first


def main():
    folder = ngspice.workdir("tap_path")
    print("tap_path: three selects through trig_buf into 50 fF, receiver into the launch cell", flush=True)
    try:
        ngspice.run(deck(), folder, "tap_path")
    except ngspice.SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1

    data = np.loadtxt(folder / "tap_path.txt", skiprows=1)
    time = data[:, 0]
    wave = dict(zip(["trig_in", "lp0", "ln0"] + [f"tap{m}" for m in SELECTS] + [f"trig{m}" for m in SELECTS],
                    data[:, 1:].T))
    supply = wave["trig_in"].max()
    half = supply / 2
    figures = {}

    # Measure each select on both edges
    rise_delays, fall_delays, rise_edges, fall_edges = [], [], [], []
    for m in SELECTS:
        tap, trig = wave[f"tap{m}"], wave[f"trig{m}"]
        start = crossing(time, tap, half, True, RISE_AFTER)
        rise = crossing(time, trig, half, True, start) - start
        start = crossing(time, tap, half, False, FALL_AFTER)
        fall = crossing(time, trig, half, False, start) - start
        rise_delays.append(rise)
        fall_delays.append(fall)
        rise_edges.append(edge_time(time, trig, supply, True, RISE_AFTER))
        fall_edges.append(edge_time(time, trig, supply, False, FALL_AFTER))
        print(f"select m={m}: delay {rise * 1e12:.2f} ps rising, {fall * 1e12:.2f} ps falling", flush=True)
        figures[f"path_delay_m{m}_rise_ps"] = rise * 1e12
        figures[f"path_delay_m{m}_fall_ps"] = fall * 1e12

    figures["path_delay_spread_ps"] = 1e12 * max(max(rise_delays) - min(rise_delays),
                                                 max(fall_delays) - min(fall_delays))
    figures["trig_rise_ps"] = 1e12 * max(rise_edges)
    figures["trig_fall_ps"] = 1e12 * max(fall_edges)

    # Compare the receiver outputs on both edges
    skews = []
    for rising, after in ((False, RISE_AFTER), (True, FALL_AFTER)):
        positive = crossing(time, wave["lp0"], half, rising, after)
        negative = crossing(time, wave["ln0"], half, not rising, after)
        skews.append(positive - negative)
    figures["receiver_skew_ps"] = 1e12 * max(skews, key=abs)
    figures["receiver_edge_ps"] = 1e12 * max(
        edge_time(time, wave[name], supply, rising, RISE_AFTER) for name in ("lp0", "ln0") for rising in (True, False))

    for key, value in figures.items():
        print(f"{key} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
