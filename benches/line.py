#!/usr/bin/env python3
"""Replica line bench"""

import argparse
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from irota import decks, extraction, measure, ngspice, spread, waveform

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


# Design review cases on the nominal line at m = 1: every node 1 fF heavier, rails with resistance,
# and a fixed pair offset on one cell
LOAD_STEP = 1e-15
OFFSET = 2e-3
OFFSET_CELL = 5

# The line's rails as its layout must draw them: vss a metal5 strap and vdd a metal4 strap, each 20 um
# wide along the cells, fed at both ends. A pitch is a drawn delay cell and its converter (9.48 + 6.65 um).
# One 20 um metal4 strap for each rail at a 20 um pitch gave 0.77 mV between tails.
PITCH_UM = 16.13
RAIL_WIDTH_UM = 20.0
SHEET_OHMS = {"vss": 0.0285, "vdd": 0.047}
RAIL_OHMS = {rail: sheet * PITCH_UM / RAIL_WIDTH_UM for rail, sheet in SHEET_OHMS.items()}

# Places of the cells along the rails, and the converter beside each cell's output
CELL_PLACES = {"launch": 0, "lead1": 1, "lead2": 2, **{f"cell{j}": j + 2 for j in range(1, 28)}, "end1": 30, "end2": 31}
CONVERTER_PLACES = {"l1": 0, "l2": 1, **{str(j): j + 2 for j in range(30)}}


class Case:
    """A changed copy of the line for one whole deck, with the farads added to every node and more vectors."""

    def __init__(self, name, folder, text, extra=0.0, vectors=()):
        self.name, self.extra, self.vectors = name, extra, list(vectors)
        self.path = Path(folder) / f"{name}.spice"
        self.path.write_text(text)


def line_text():
    return (ngspice.SPICE / "line.spice").read_text()


def with_offset(text, cell=OFFSET_CELL, volts=OFFSET):
    """The line with a DC source in series with one cell's plus input, a fixed offset of its pair."""
    old = f"Xcell{cell} p{cell - 1} n{cell - 1} "
    if text.count(old) != 1:
        raise ngspice.SimulationError(f"line.spice has no single line cell {cell} on p{cell - 1}")
    text = text.replace(old, f"Xcell{cell} p{cell - 1}_offset n{cell - 1} ")
    return text.replace(".ends line", f"Voffset p{cell - 1}_offset p{cell - 1} dc {volts}\n.ends line")


def with_rails(text, ohms=RAIL_OHMS):
    """The line with each cell and its converter on rail taps vdd_rN and vss_rN, ohms[rail] apart, fed at both ends."""
    lines, places = [], set()
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("X") and words[-1] in ("delay_cell", "converter"):
            table = CELL_PLACES if words[-1] == "delay_cell" else CONVERTER_PLACES
            key = words[0][1:] if words[-1] == "delay_cell" else words[0][len("Xconv"):]
            if key not in table or words[-3:-1] != ["vdd", "vss"]:
                raise ngspice.SimulationError(f"line.spice: {words[0]} has no place on the rails")
            place = table[key]
            places.add(place)
            line = " ".join(words[:-3] + [f"vdd_r{place}", f"vss_r{place}", words[-1]])
        lines.append(line)
    last = max(places)
    rails = ["* rail resistance between neighbouring cells, fed at both ends"]
    for rail in ("vdd", "vss"):
        each = ohms[rail]
        rails += [f"R{rail}_feed0 {rail} {rail}_r0 {each / 2:.6g}", f"R{rail}_feed{last} {rail}_r{last} {rail} {each / 2:.6g}"]
        rails += [f"R{rail}_{place} {rail}_r{place} {rail}_r{place + 1} {each:.6g}" for place in range(last)]
    return "\n".join(lines).replace(".ends line", "\n".join(rails) + "\n.ends line")


def running_places(m):
    """Rail places of the cells that run at setting m: launch, leads and line cells up to node 9m + 1."""
    return range(0, 9 * m + 4)


def _steps(changed, nominal):
    changed, nominal = np.asarray(changed, float), np.asarray(nominal, float)
    if changed.shape != nominal.shape or changed.size < 2 or not np.all(np.isfinite(changed - nominal)):
        raise measure.MeasureError(f"steps of {changed.size} and {nominal.size} do not pair up")
    return changed - nominal


def uneven_change(changed, nominal):
    """Largest change of one step from a case, less the change that all steps share."""
    change = _steps(changed, nominal)
    return float(np.max(np.abs(change - np.mean(change))))


def step_moves(changed, nominal, index):
    """How far a case moves the step at index, and the largest move of any other step."""
    change = _steps(changed, nominal)
    if not 0 <= index < change.size:
        raise measure.MeasureError(f"no step {index} among {change.size}")
    return float(abs(change[index])), float(np.max(np.abs(np.delete(change, index))))


def rail_spread(wave, names, start):
    """Spread of the mean levels of rail taps after start, from a waveform."""
    settled = wave.time > start
    if not settled.any():
        raise measure.MeasureError(f"the waveform ends before {start:g} s")
    levels = []
    for name in names:
        try:
            values = wave[name][settled]
        except KeyError:
            raise measure.MeasureError(f"the waveform has no {name}") from None
        if not np.all(np.isfinite(values)):
            raise measure.MeasureError(f"{name} holds a value that is not a number")
        levels.append(float(np.mean(values)))
    if len(levels) < 2:
        raise measure.MeasureError("a spread needs two rail taps or more")
    return float(np.ptp(levels))


def review_cases(m, nominal, whole, folder):
    """Run the design review's three cases after the nominal pass and print their figures."""
    if m != 1:
        raise ngspice.SimulationError("the design review's cases run at m = 1")

    # Every node 1 fF heavier
    load = whole(Case("line_load", folder, line_text(), extra=LOAD_STEP))
    shift = (load.line_cell - nominal.line_cell) * 1e12
    print(f"load_cell_shift_ps = {shift:.3f}")
    print(f"load_step_shift_ps = {(np.mean(load.steps) - np.mean(nominal.steps)) * 1e12:.3f}")

    # Rails with resistance
    places = running_places(m)
    grounds = [f"v(xline.vss_r{place})" for place in places]
    supplies = [f"v(xline.vdd_r{place})" for place in places]
    rails = whole(Case("line_rails", folder, with_rails(line_text()), vectors=grounds + supplies))
    print(f"rail_vss_ohms = {RAIL_OHMS['vss']:.4f}")
    print(f"rail_vdd_ohms = {RAIL_OHMS['vdd']:.4f}")
    print(f"rail_ground_spread_mv = {rail_spread(rails.wave, grounds, SETTLE) * 1e3:.4f}")
    print(f"rail_supply_spread_mv = {rail_spread(rails.wave, supplies, SETTLE) * 1e3:.4f}")
    print(f"rail_step_spread_ps = {np.ptp(rails.steps) * 1e12:.3f}")
    # The ring's rails carry no resistance in this deck, so the common part of the change is the line's
    # drop against an ideal ring; the uneven part is what the rails add to the steps' spread.
    print(f"rail_step_shift_ps = {uneven_change(rails.steps, nominal.steps) * 1e12:.3f}")
    print(f"rail_step_mean_shift_ps = {(np.mean(rails.steps) - np.mean(nominal.steps)) * 1e12:.3f}")

    # A fixed offset on one cell's pair moves the step through that cell alone
    offset = whole(Case("line_offset", folder, with_offset(line_text())))
    moved, others = step_moves(offset.steps, nominal.steps, OFFSET_CELL - 1)
    print(f"offset_step_shift_ps = {moved * 1e12:.3f}")
    print(f"offset_other_steps_ps = {others * 1e12:.3f}")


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


def build(m, band, vctrl, slope, ring, volts, start, fallback, held="", case=None):
    vectors = saved(m) + (case.vectors if case else [])
    stop = LAUNCH + flight(m)
    line = f'.include "{case.path}"\n' if case else ngspice.levels("line")
    deck = f"""Irota replica line bench, m = {m}
{ngspice.header()}{ngspice.netlist(*LEAVES, "ring")}{line}{extraction.line_hop(case.extra if case else 0.0)[0]}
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
wrdata {case.name if case else "line"}.txt {" ".join(vectors)}
.endc
.end
"""
    return deck


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--m", type=int, default=1, choices=(1, 2, 3))
    parser.add_argument("--cases", action="store_true",
                        help="go on to the design review's cases: node load, rail resistance and pair offset")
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

    def whole(case=None):
        begun = monotonic()
        name = case.name if case else "line"
        log = decks.first_clean(lambda start, fallback: build(m, band, vctrl, slope, ring, volts, start[0], fallback,
                                                              start[1], case), folder, name, tries)
        print(f"line bench: whole deck {name} took {monotonic() - begun:.0f} s", flush=True)
        trims = [value for key, value in ngspice.values_all(log) if key == "trim_hz"]
        if not trims or abs(trims[-1] / ring - 1) > ACCEPT:
            raise ngspice.SimulationError(f"the whole deck's ring did not reach {ring / 1e6:.3f} MHz; "
                                          f"see {folder}/{name}.log")
        return passed(m, folder / f"{name}.txt", saved(m) + (case.vectors if case else []), ring, volts)

    found = whole()
    print(f"line bench: finished in {monotonic() - started:.0f} s", flush=True)
    print(f"search_band = {band}")
    print(f"search_vctrl = {vctrl:.5f}")
    cards, hop = extraction.line_hop()
    print(f"line_hop_ff = {hop * 1e15:.3f}")
    print(f"line_hop_pair_ff = {extraction.hop_pair(extraction.bench_netlist()) * 1e15:.3f}")
    report(found, m)
    if args.cases:
        review_cases(m, found, whole, folder)
    return 0


class Pass:
    """What one whole deck measured: ring and line cell delays, locked taps at each stage and the steps."""

    def __init__(self, wave, ring_cell, locked_cell, line_cell, misordered, figures, steps, target):
        self.wave, self.ring_cell, self.locked_cell, self.line_cell = wave, ring_cell, locked_cell, line_cell
        self.misordered, self.figures, self.steps, self.target = misordered, figures, steps, target


def passed(m, path, vectors, ring, volts):
    """Measure one whole deck's waveforms, with every tap scaled to lock."""
    k = SETTINGS[m]
    wave = waveform.read_wrdata(path, vectors)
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
    return Pass(wave, ring_cell, locked_cell, line_cell, misordered, figures, steps, target)


def report(found, m):
    worst = measure.step_error(found.steps, found.target)
    cells = measure.step_error(found.steps, m * found.locked_cell)
    print(f"ring_mhz = {1e-6 / (16 * found.ring_cell):.4f}")
    print(f"cell_scale = {found.locked_cell / found.ring_cell:.5f}")
    print(f"ring_cell_ps = {found.locked_cell * 1e12:.3f}")
    print(f"line_cell_ps = {found.line_cell * 1e12:.3f}")
    print(f"cell_gap_ps = {abs(found.line_cell - found.locked_cell) * 1e12:.3f}")
    for index, step in enumerate(found.steps):
        print(f"step{index}_ps = {step * 1e12:.3f}")
    print(f"step_mean_ps = {np.mean(found.steps) * 1e12:.3f}")
    print(f"step_spread_ps = {np.ptp(found.steps) * 1e12:.3f}")
    print(f"step_cells_error_ps = {cells.error * 1e12:.3f}")
    print(f"step_error_ps = {worst.error * 1e12:.3f}")

    # Stage figures: error at the stage's output, change of one step by the stage alone, spread of its delay
    print(f"stage_order_errors = {len(found.misordered)}")
    for stage, figure in found.figures.items():
        print(f"{stage}_error_ps = {figure.error * 1e12:.3f}")
        print(f"{stage}_added_ps = {figure.added * 1e12:.3f}")
        print(f"{stage}_sigma_ps = {figure.sigma * 1e12:.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"line bench failed: {error}", file=sys.stderr)
        sys.exit(1)
