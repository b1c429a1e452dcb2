#!/usr/bin/env python3
"""Replica line bench"""

import argparse
import sys

import numpy as np

from irota import decks, measure, ngspice, waveform

LEAVES = ("delay_cell", "converter", "bias", "tap_mux", "fb_div", "receiver", "trig_buf")
SETTINGS = {1: 8, 2: 16, 3: 20}
REFERENCE = 312.5e6


def build(m, k, volts, launch):
    ring = REFERENCE * 8 * m / k
    nodes = [f"xline.p{j}" for j in range(28)] + [f"xline.n{j}" for j in range(28)]
    vectors = ["v(ck0)", "v(trig_in)"] + [f"v(trig{i})" for i in range(10)] + [f"v({node})" for node in nodes]
    stop = launch + 3 * 20e-9
    deck = f"""Irota replica line bench, m = {m}, k = {k}
{ngspice.header()}{ngspice.netlist(*LEAVES)}{ngspice.levels("ring", "line")}
.option method=trap
{decks.supply()}
* control voltage, as the filter node holds it
Vvctrl vctrl_src 0 dc 0.85
Rvctrl vctrl_src vctrl 100
Cvctrl vctrl 0 2.5p

* band and select codes
{decks.code("band", ["band0", "band1", "band2"], 0, volts)}{decks.code("m", ["m0", "m1"], m, volts)}
* ring with its divider load, and the line on the same bias
Xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
Cvpre vpre 0 1p
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
Xfb_div ck0 m0 m1 fb8 fb vdd 0 fb_div
Xline trig_in vbn vbp vbc m0 m1 {" ".join(f"trig{i}" for i in range(10))} vdd 0 line

* trigger pulses through a driver resistance, after the search
Vtrig trig_src 0 dc 0
Rtrig trig_src trig_in 200

* pulse generator inputs on the triggers
{"".join(f"Ctrig{i} trig{i} 0 50f{chr(10)}" for i in range(10))}
.ic v(xring.p0)={volts} v(xring.n0)={volts - 0.8}
.control
{decks.search(ring, volts)}
alter @Vtrig[pulse] = [ 0 {volts} {launch:.4g} 100p 100p 8n 20n ]
tran 10p {stop:.4g}
set wr_singlescale
set wr_vecnames
wrdata line.txt {" ".join(vectors)}
.endc
.end
"""
    return deck, vectors, ring


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--m", type=int, default=1, choices=(1, 2, 3))
    parser.add_argument("--all-steps", action="store_true", help="print every step with the m in its name")
    args = parser.parse_args()
    where = ngspice.corner()
    m, k = args.m, SETTINGS[args.m]
    launch = 30e-9

    # Run the search and the triggered transient in one session, so the mismatch draw is shared
    folder = ngspice.workdir(f"line_m{m}")
    print(f"line bench: m = {m}, k = {k} at {where['name']}, seed {where['seed']}", flush=True)
    deck, vectors, ring = build(m, k, where["vdd"], launch)
    log = ngspice.run(deck, folder, "line")
    found = ngspice.values(log)
    for name in ("search_band", "search_vctrl", "search_mhz"):
        if name not in found:
            raise SystemExit(f"line bench: the search printed no {name}; see {folder}/line.log")
    wave = waveform.read_wrdata(folder / "line.txt", vectors)
    time, half = wave.time, where["vdd"] / 2

    # Ring cell delay over the triggered run
    ring_edges = measure.crossings(time, wave["v(ck0)"], half, "rise")
    ring_edges = ring_edges[ring_edges > launch - 10e-9]
    ring_cell = np.mean(np.diff(ring_edges)) / 16

    # Line cell delay from the differential crossings of the tapped nodes
    edges = []
    for j in range(28):
        crossing = measure.differential_crossings(time, wave[f"v(xline.p{j})"], wave[f"v(xline.n{j})"], "both")
        edges.append(crossing[crossing > launch])
    span = range(1, 9 * m + 1)
    line_cells = [edges[j + 1][0] - edges[j][0] for j in span if j + 1 <= 9 * m]
    line_cell = float(np.mean(line_cells))

    # Trigger steps for the first launch
    triggers = [measure.crossings(time, wave[f"v(trig{i})"], half, "rise") for i in range(10)]
    triggers = [edge[edge > launch] for edge in triggers]
    steps = measure.steps(triggers)
    worst = measure.step_error(steps, 25e-12 * k)
    cells = measure.step_error(steps, m * np.mean(np.diff(ring_edges)) / 16)

    print(f"search_band = {found['search_band']:.0f}")
    print(f"search_vctrl = {found['search_vctrl']:.5f}")
    print(f"ring_mhz = {1e-6 / (16 * ring_cell):.4f}")
    print(f"ring_cell_ps = {ring_cell * 1e12:.3f}")
    print(f"line_cell_ps = {line_cell * 1e12:.3f}")
    print(f"cell_gap_ps = {abs(line_cell - ring_cell) * 1e12:.3f}")
    for index, step in enumerate(steps):
        name = f"step_m{m}_{index}" if args.all_steps else f"step{index}"
        print(f"{name}_ps = {step * 1e12:.3f}")
    print(f"step_mean_ps = {np.mean(steps) * 1e12:.3f}")
    print(f"step_spread_ps = {np.ptp(steps) * 1e12:.3f}")
    print(f"step_cells_error_ps = {cells.error * 1e12:.3f}")
    print(f"step_error_ps = {worst.error * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
