#!/usr/bin/env python3
"""Replica line bench"""

import argparse
import sys
from time import monotonic

import numpy as np

from irota import decks, measure, ngspice, spread, waveform

LEAVES = ("delay_cell", "converter", "bias", "tap_mux", "fb_div", "receiver", "trig_buf")
SETTINGS = {1: 8, 2: 16, 3: 20}
REFERENCE = 312.5e6
SETTLE = 8e-9
CYCLES = 3
LAUNCH = 21e-9

# Take the whole deck's pass once its ring runs within 1% of lock, and scale the cells' part of every
# tap to lock. Scaled taps from a pass 0.58% off agreed with a trimmed pass within 0.35 ps (tt, seed 1),
# as close as two trimmed passes agree, and from a pass 1.28% off within 0.49 ps (tt, seed 2).
ACCEPT = 1e-2


def flight(m):
    """Time from the launch until the last trigger has surely answered, with the slow corner's converters."""
    return (3 + 2 * m) * 1e-9


def starts(volts):
    """Ring starts to try in turn: forced, kicked, then forced with the full operating-point fallback.

    After a kick the settle of 8 ns leaves the ring's period within about 0.3% over three cycles,
    inside the search's 0.5%, and the whole deck's taps are scaled to lock in any case.
    """
    return [decks.forced(volts), decks.kick(), decks.forced(volts)]


def saved(m):
    """Vectors the line deck writes: ring clock, trigger input, triggers, each stage's taps and every line node."""
    nodes = [f"xline.p{j}" for j in range(9 * m + 2)] + [f"xline.n{j}" for j in range(9 * m + 2)]
    taps = [f"v(xline.c{m * i})" for i in range(10)] + [f"v(xline.mux{i})" for i in range(10)]
    return ["v(ck0)", "v(trig_in)"] + [f"v(trig{i})" for i in range(10)] + taps + [f"v({node})" for node in nodes]


def guide(m, volts, folder):
    """A .nodeset card for the whole deck from the search's last operating point, at the band and vctrl found.

    Without it the operating point took dynamic gmin stepping (15 s of the 64 s deck at tt). The
    bias and the feedback divider come from the search, and the line from the ring's cells and its
    select code. A search that ran from a kick leaves no guide, because its divider and ring do not
    match the forced start.
    """
    points = decks.operating_point((folder / "search.log").read_text())
    if not decks.held_apart(points):
        print("line bench: the search ran from a kick, so the whole deck runs unguided", flush=True)
        return ""
    return decks.nodeset(points, ("xbias", "xfb_div")) + decks.guesses(decks.line_guesses(points, m, volts))


def build(m, band, vctrl, slope, ring, volts, start, fallback, held=""):
    vectors = saved(m)
    stop = LAUNCH + flight(m)
    deck = f"""Irota replica line bench, m = {m}
{ngspice.header()}{ngspice.netlist(*LEAVES)}{ngspice.levels("ring", "line")}
.option method=trap klu
{decks.supply()}
* control voltage, as the filter node holds it
Vvctrl vctrl_src 0 dc {vctrl:.6f}
Rvctrl vctrl_src vctrl 100
Cvctrl vctrl 0 2.5p

* band and select codes
{decks.code("band", ["band0", "band1", "band2"], band, volts)}{decks.code("m", ["m0", "m1"], m, volts)}
* ring with its divider load, and the line on the same bias
Xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
Cvpre vpre 0 1p
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
Xfb_div ck0 m0 m1 fb8 fb vdd 0 fb_div
Xline trig_in vbn vbp vbc m0 m1 {" ".join(f"trig{i}" for i in range(10))} vdd 0 line

* one trigger with 100 ps edges through a driver resistance
Vtrig trig_src 0 pulse(0 {{vdd}} {LAUNCH:.4g} 100p 100p {stop:.4g} {2 * stop:.4g})
Rtrig trig_src trig_in 200

* pulse generator inputs on the triggers
{"".join(f"Ctrig{i} trig{i} 0 50f{chr(10)}" for i in range(10))}
{held}{start}.control
{fallback}set vnow = {vctrl:.6f}
{decks.correct(ring, volts, slope, tolerance=ACCEPT, settle=SETTLE, cycles=CYCLES, stop=stop)}
set wr_singlescale
set wr_vecnames
wrdata line.txt {" ".join(vectors)}
.endc
.end
"""
    return deck


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--m", type=int, default=1, choices=(1, 2, 3))
    args = parser.parse_args()
    where = ngspice.corner()
    m, k, volts = args.m, SETTINGS[args.m], where["vdd"]
    ring = REFERENCE * 8 * m / k
    folder = ngspice.workdir(f"line_m{m}")

    # Find band and vctrl on the ring alone, then trim them on the whole deck
    print(f"line bench: m = {m}, k = {k} at {where['name']}, seed {where['seed']}", flush=True)
    started = monotonic()
    # Stop the search within 0.5%, since the whole deck's ring runs up to about 1.3% off the ring alone
    # at the same vctrl, from its finer time step and the line's load on the bias
    band, vctrl, slope, _ = decks.find_lock(k, m, volts, folder, REFERENCE, settle=SETTLE, cycles=CYCLES,
                                            tolerance=5e-3, accept=1e-2, starts=starts(volts))
    print(f"line bench: band {band}, vctrl {vctrl:.4f} V on the ring alone, search took "
          f"{monotonic() - started:.0f} s", flush=True)

    # Guide every start but the last, which stays unguided as the last resort
    held = guide(m, volts, folder) if decks.guiding() else ""
    tries = [(start, held) for start in starts(volts)[:-1]] + [(starts(volts)[-1], "")]
    begun = monotonic()
    vectors = saved(m)
    log = decks.first_clean(lambda start, fallback: build(m, band, vctrl, slope, ring, volts, start[0], fallback,
                                                          start[1]), folder, "line", tries)
    print(f"line bench: whole deck took {monotonic() - begun:.0f} s", flush=True)
    trims = [value for name, value in ngspice.values_all(log) if name == "trim_hz"]
    if not trims or abs(trims[-1] / ring - 1) > ACCEPT:
        raise ngspice.SimulationError(f"the whole deck's ring did not reach {ring / 1e6:.3f} MHz; see {folder}/line.log")
    wave = waveform.read_wrdata(folder / "line.txt", vectors)
    time, half = wave.time, volts / 2

    # Ring cell delay after settling, and its ratio to the locked cell delay
    ring_edges = measure.crossings(time, wave["v(ck0)"], half, "rise")
    ring_edges = ring_edges[ring_edges > SETTLE]
    ring_cell = np.mean(np.diff(ring_edges)) / 16
    locked_cell = 1 / (16 * ring)
    factor = locked_cell / ring_cell

    # Line cell delay from the differential crossings of the line nodes
    stop = LAUNCH + flight(m)
    edges = []
    for j in range(9 * m + 2):
        crossing = measure.differential_crossings(time, wave[f"v(xline.p{j})"], wave[f"v(xline.n{j})"], "rise")
        edges.append(crossing[crossing > LAUNCH])
    line_cell = float(np.mean([edges[j + 1][0] - edges[j][0] for j in range(1, 9 * m)])) * factor

    # Trigger steps, and the same taps at the output of each stage of the path
    target = 25e-12 * k
    stages = {"cells": spread.tap_edges([edges[m * i] for i in range(10)], LAUNCH, stop)}
    for stage, vector in (("converter", "v(xline.c{})"), ("mux", "v(xline.mux{})"), ("buffer", "v(trig{})")):
        nets = [vector.format(m * i if stage == "converter" else i) for i in range(10)]
        stages[stage] = spread.tap_edges([measure.crossings(time, wave[net], half, "rise") for net in nets], LAUNCH, stop)
    # Check each tap leaves a stage after it entered, since a tap wired to another node breaks that
    misordered = spread.out_of_order(stages)
    for stage, tap in misordered:
        print(f"line bench: tap {tap} leaves the {stage} before its measured input, so no stage figures", flush=True)
    locked = spread.scaled_cells(stages, factor)
    figures = {} if misordered else spread.stage_spread(locked, target)
    steps = np.diff(locked["buffer"])
    worst = measure.step_error(steps, target)
    cells = measure.step_error(steps, m * locked_cell)

    print(f"line bench: finished in {monotonic() - started:.0f} s", flush=True)
    print(f"search_band = {band}")
    print(f"search_vctrl = {vctrl:.5f}")
    print(f"ring_mhz = {1e-6 / (16 * ring_cell):.4f}")
    print(f"cell_scale = {factor:.5f}")
    print(f"ring_cell_ps = {locked_cell * 1e12:.3f}")
    print(f"line_cell_ps = {line_cell * 1e12:.3f}")
    print(f"cell_gap_ps = {abs(line_cell - locked_cell) * 1e12:.3f}")
    for index, step in enumerate(steps):
        print(f"step{index}_ps = {step * 1e12:.3f}")
    print(f"step_mean_ps = {np.mean(steps) * 1e12:.3f}")
    print(f"step_spread_ps = {np.ptp(steps) * 1e12:.3f}")
    print(f"step_cells_error_ps = {cells.error * 1e12:.3f}")
    print(f"step_error_ps = {worst.error * 1e12:.3f}")

    # Stage figures: error at the stage's output, change of one step by the stage alone, spread of its delay
    print(f"stage_order_errors = {len(misordered)}")
    for stage, figure in figures.items():
        print(f"{stage}_error_ps = {figure.error * 1e12:.3f}")
        print(f"{stage}_added_ps = {figure.added * 1e12:.3f}")
        print(f"{stage}_sigma_ps = {figure.sigma * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
