#!/usr/bin/env python3
"""Divider testbench: every k and m counted from random power-up states."""

import argparse
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from irota import ngspice  # noqa: E402

REF_STATES = ["c0", "c1", "c2", "c3", "c4", "pulse", "h0", "h1"]
FB_STATES = ["h1", "h2", "h3", "q0", "q1"]
SETTLE_CYCLES = 2
STEPS_PER_CYCLE = 25

COMMON = """
.option method=trap
.param period=3.2n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vclock clock 0 pulse(0 {vdd} 0.3n 100p 100p {period/2-100p} {period})

* source inverter into each divider
.subckt divider_source a y vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* next-stage gate and wire
.subckt divider_load a vdd vss
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
Cw a vss 5f
.ends
"""


def tie(code, width):
    return " ".join("vdd" if code >> bit & 1 else "vss" for bit in range(width))


def deck(title, name, block, settings, rates, cycles, draw):
    """One deck with an instance per setting, run for some input cycles once per input rate in MHz."""
    lines = [f"* {title}", ngspice.header().rstrip(), ngspice.netlist(block).rstrip(), COMMON]
    initial, probes = [], [f"v(clk{settings[0]})"]
    for n in settings:
        lines.append(f"Xs{n} clock clk{n} vdd vss divider_source")
        if block == "ref_div":
            lines.append(f"Xd{n} clk{n} {tie(n, 5)} out{n} side{n} vdd vss ref_div")
            states = REF_STATES
        else:
            lines.append(f"Xd{n} clk{n} {tie(n, 2)} side{n} out{n} vdd vss fb_div")
            states = FB_STATES
        lines.append(f"Xl{n} out{n} vdd vss divider_load")
        lines.append(f"Xm{n} side{n} vdd vss divider_load")
        initial += [f"v(xd{n}.{node})={draw.choice(['0', '{vdd}'])}" for node in states]
        probes += [f"v(out{n})", f"v(side{n})"]
    lines += [".ic " + " ".join(initial[i:i + 6]) for i in range(0, len(initial), 6)]

    control = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(probes)]
    for rate in rates:
        period = 1e3 / rate
        control += [f"alterparam period={period:.6g}n", "reset", f"echo running {block} at {rate:g} MHz",
                    f"tran {period / STEPS_PER_CYCLE:.4g}n {cycles * period:.6g}n",
                    f"wrdata {name}_{rate:g}.txt {' '.join(probes)}", "destroy all"]
    return "\n".join(lines + control + [".endc"]) + "\n"


def rising(time, wave, level):
    """Interpolated times of the upward crossings of level."""
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ratio_ok(edges, clock, ratio, settle):
    """True when each of three output periods at least after settle holds exactly ratio input edges."""
    edges = edges[edges > settle]
    if len(edges) < 4:
        return False
    counts = [np.count_nonzero((clock >= a) & (clock < b)) for a, b in zip(edges[:-1], edges[1:])]
    return all(count == ratio for count in counts)


def check(folder, name, settings, rate, ratio, side_ratio):
    """Settings whose output ratio fails, and whether the side output (clk4 or fb8) fails anywhere."""
    data = np.loadtxt(folder / f"{name}_{rate:g}.txt", skiprows=1)
    time = data[:, 0]
    level = 0.5 * data[:, 1].max()
    clock = rising(time, data[:, 1], level)
    settle = SETTLE_CYCLES * 1e-6 / rate
    failing, side_failing = [], False
    for column, n in enumerate(settings):
        if not ratio_ok(rising(time, data[:, 2 + 2 * column], level), clock, ratio(n), settle):
            failing.append(n)
        if not ratio_ok(rising(time, data[:, 3 + 2 * column], level), clock, side_ratio, settle):
            side_failing = True
    return failing, side_failing


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="seed of the random power-up states")
    options = parser.parse_args()
    draw = random.Random(options.seed)
    folder = ngspice.workdir("dividers")

    # Give a count room for a power-up state of 31 and three whole output periods
    ref_low, ref_high, ref_ends = list(range(4, 13)), list(range(13, 21)), [4, 20]
    ref_range, fb_all, fb_sweep = [50, 400], [1, 2, 3], [1000, 1250, 1600, 2000]
    jobs = [("ref_high", "ref_div", ref_high, [312.5], 100, "ref_div at 312.5 MHz, k from 13"),
            ("ref_low", "ref_div", ref_low, [312.5], 75, "ref_div at 312.5 MHz, k to 12"),
            ("ref_range", "ref_div", ref_ends, ref_range, 100, "ref_div at the ends of its input range"),
            ("fb", "fb_div", fb_all, fb_sweep, 110, "fb_div from 1 GHz up")]
    decks = [(deck(f"Divider testbench, {title}", name, block, settings, rates, cycles, draw), name)
             for name, block, settings, rates, cycles, title in jobs]
    print(f"dividers: {len(decks)} decks, power-up state seed {options.seed}", flush=True)

    def simulate(item):
        text, name = item
        print(f"running {name}", flush=True)
        return ngspice.run(text, folder, name)

    try:
        with ThreadPoolExecutor(max_workers=2) as pool:
            list(pool.map(simulate, decks))
    except ngspice.SimulationError as error:
        print(f"simulation failed: {error}", file=sys.stderr)
        return 1

    figures = {}
    failing, side = [], []
    for name, settings in (("ref_low", ref_low), ("ref_high", ref_high)):
        wrong, clk4 = check(folder, name, settings, 312.5, lambda k: k, 4)
        failing += wrong
        side.append(clk4)
    print(f"ref_div at 312.5 MHz: k failing {failing or 'none'}, clk4 {'fails' if any(side) else 'ok'}",
          flush=True)
    figures["ref_div_ratio_errors"] = len(failing)
    figures["clk4_ratio_error"] = int(any(side))

    for rate in ref_range:
        failing, clk4 = check(folder, "ref_range", ref_ends, rate, lambda k: k, 4)
        print(f"ref_div at {rate} MHz: k failing {failing or 'none'}, clk4 {'fails' if clk4 else 'ok'}", flush=True)
        figures[f"ref_div_errors_{rate}mhz"] = len(failing) + int(clk4)

    # Take the highest rate below which every rate passes
    best, passing = 0, True
    for rate in fb_sweep:
        failing, fb8 = check(folder, "fb", fb_all, rate, lambda m: 8 * m, 8)
        print(f"fb_div at {rate} MHz: m failing {failing or 'none'}, fb8 {'fails' if fb8 else 'ok'}", flush=True)
        if rate == fb_sweep[0]:
            figures["fb_div_ratio_errors"] = len(failing)
            figures["fb8_ratio_error"] = int(fb8)
        if not failing and not fb8 and passing:
            best = rate
        else:
            passing = False
    figures["fb_div_max_mhz"] = best

    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
