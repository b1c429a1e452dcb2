#!/usr/bin/env python3
"""Divider testbench: every k and m counted from random power-up states."""

import argparse
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from irota import counting, measure, ngspice, waveform  # noqa: E402

REF_STATES = ["c0", "c1", "c2", "c3", "c4", "pulse", "h0", "h1"]
FB_STATES = ["h1", "h2", "h3", "q0", "q1"]

# Keep the kit's Newton tolerances, since looser ones miscounted at 50 MHz
# Device bypass skips a device whose terminal voltages moved by less than those tolerances since its last
# evaluation. With KLU it moved the output edges by under 0.1 ps against the same deck without either.
OPTIONS = ".option klu bypass=1"
STEPS_PER_CYCLE = 25

COMMON = """
.option method=trap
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


def draw_states(draw, settings, nodes):
    """A random power-up level, 0 or 1, for each state node of each setting."""
    return {n: {node: draw.choice([0, 1]) for node in nodes} for n in settings}


def probes(settings):
    return [f"v(clk{settings[0]})"] + [f"v({kind}{n})" for n in settings for kind in ("out", "side")]


def deck(title, name, block, settings, states, rates, cycles):
    """One deck with an instance per setting, run for some input cycles once per input rate in MHz."""
    lines = [f"* {title}", ngspice.header().rstrip(), ngspice.netlist(block).rstrip(), COMMON, OPTIONS,
             f".param period={1e3 / rates[0]:.6g}n"]
    initial = []
    for n in settings:
        lines.append(f"Xs{n} clock clk{n} vdd vss divider_source")
        if block == "ref_div":
            lines.append(f"Xd{n} clk{n} {tie(n, 5)} out{n} side{n} vdd vss ref_div")
        else:
            lines.append(f"Xd{n} clk{n} {tie(n, 2)} side{n} out{n} vdd vss fb_div")
        lines.append(f"Xl{n} out{n} vdd vss divider_load")
        lines.append(f"Xm{n} side{n} vdd vss divider_load")
        initial += [f"v(xd{n}.{node})={'{vdd}' if level else '0'}" for node, level in states[n].items()]
    lines += [".ic " + " ".join(initial[i:i + 6]) for i in range(0, len(initial), 6)]

    saved = " ".join(probes(settings))
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save " + saved]
    for rate in rates:
        period = 1e3 / rate

        # Parse again only for a new rate, since a parse of the kit's devices costs about a second an instance
        if rate != rates[0]:
            control += [f"alterparam period={period:.6g}n", "reset"]
        control += [f"echo running {block} at {rate:g} MHz for {cycles} cycles",
                    f"tran {period / STEPS_PER_CYCLE:.4g}n {cycles * period:.6g}n",
                    f"wrdata {name}_{rate:g}.txt {saved}", "destroy all"]
    return "\n".join(lines + control + [".endc"]) + "\n"


def check(folder, name, settings, rate, cycles, ratio, side_ratio, skip=()):
    """Settings whose output ratio fails, each with the reason, and whether the side output (clk4 or fb8) fails.

    Settings in skip are left out, because another deck holds their run.
    """
    wave = waveform.read_wrdata(folder / f"{name}_{rate:g}.txt", probes(settings))
    clock_wave = wave[f"v(clk{settings[0]})"]
    level = 0.5 * clock_wave.max()
    clock = measure.crossings(wave.time, clock_wave, level, "rise")
    if len(clock) < cycles - 1:
        raise measure.MeasureError(f"{name} at {rate:g} MHz: {len(clock)} input edges in {cycles} cycles")
    settle = counting.SETTLE_CYCLES * 1e-6 / rate
    failing, side_failing = [], False
    for n in (n for n in settings if n not in skip):
        out = measure.crossings(wave.time, wave[f"v(out{n})"], level, "rise")
        side = measure.crossings(wave.time, wave[f"v(side{n})"], level, "rise")
        fault = counting.ratio_fault(out, clock, ratio(n), settle)
        if fault:
            failing.append((n, fault))
        side_failing |= counting.ratio_fault(side, clock, side_ratio, settle) is not None
    return failing, side_failing


def listed(failing):
    return ", ".join(f"{n} ({fault})" for n, fault in failing) or "none"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1, help="seed of the random power-up states")
    options = parser.parse_args()
    draw = random.Random(options.seed)
    folder = ngspice.workdir("dividers")

    # Draw the power-up states
    ref_all, ref_ends, ref_range = list(range(4, 21)), [4, 20], [50, 400]
    fb_all, fb_sweep = [1, 2, 3], [1000, 1250, 1600, 2000]
    ref_states = draw_states(draw, range(13, 21), REF_STATES)
    ref_states.update(draw_states(draw, range(4, 13), REF_STATES))
    end_states = draw_states(draw, ref_ends, REF_STATES)
    fb_states = draw_states(draw, fb_all, FB_STATES)

    # Give each setting the cycles its power-up state needs, and group settings of like need
    def ref_need(states, k):
        return counting.ref_cycles(counting.power_up_count(states[k][f"c{bit}"] for bit in range(5)), k)

    jobs = []
    needs = [("ref", ref_states, [312.5], {k: ref_need(ref_states, k) for k in ref_all}),
             ("ref_range", end_states, ref_range, {k: ref_need(end_states, k) for k in ref_ends}),
             ("fb", fb_states, fb_sweep, {m: counting.fb_cycles(m) for m in fb_all})]
    for kind, states, rates, need in needs:
        for settings, cycles in counting.groups(need):
            settings = sorted(settings)
            jobs.append((f"{kind}_{'_'.join(map(str, settings))}", kind, settings, states, rates, cycles))
    print(f"dividers: {len(jobs)} decks, power-up state seed {options.seed}", flush=True)

    def simulate(job):
        name, kind, settings, states, rates, cycles = job
        block = "fb_div" if kind == "fb" else "ref_div"
        title = f"Divider testbench, {block} {', '.join(map(str, settings))}"
        print(f"running {name}: {cycles} cycles at {', '.join(f'{rate:g}' for rate in rates)} MHz", flush=True)
        return ngspice.run(deck(title, name, block, settings, states, rates, cycles), folder, name)

    def simulate_all(batch):
        """Run a batch of decks two at a time, the longest first; False when one failed."""
        order = sorted(batch, key=lambda job: -len(job[2]) * job[5] * len(job[4]))
        try:
            with ThreadPoolExecutor(max_workers=2) as pool:
                list(pool.map(simulate, order))
        except ngspice.SimulationError as error:
            print(f"simulation failed: {error}", file=sys.stderr)
            return False
        return True

    if not simulate_all(jobs):
        return 1

    # Run again, over the window of the longest power-up count, each reference setting whose window
    # held too few output periods, because a drawn state can settle to another count (seen at ss, -40 C)
    again = {}
    try:
        for name, kind, settings, states, rates, cycles in jobs:
            if kind != "fb":
                for rate in rates:
                    wrong, _ = check(folder, name, settings, rate, cycles, lambda k: k, 4)
                    again.setdefault(kind, set()).update(n for n, fault in wrong if counting.SHORT_WINDOW in fault)
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1
    retries = []
    for kind, states, rates, _ in needs:
        settings = sorted(again.get(kind, ()))
        if settings:
            cycles = max(counting.ref_cycles(0, k) for k in settings)
            retries.append((f"{kind}_again_{'_'.join(map(str, settings))}", kind, settings, states, rates, cycles))
    if retries and not simulate_all(retries):
        return 1

    def checked(kind, rate, ratio, side_ratio):
        failing, side = [], False
        for name, job_kind, settings, states, rates, cycles in jobs + retries:
            if job_kind == kind:
                skip = () if "_again_" in name else again.get(kind, ())
                wrong, side_wrong = check(folder, name, settings, rate, cycles, ratio, side_ratio, skip)
                failing += wrong
                side |= side_wrong
        return sorted(failing), side

    figures = {}
    try:
        failing, clk4 = checked("ref", 312.5, lambda k: k, 4)
        print(f"ref_div at 312.5 MHz: k failing {listed(failing)}, clk4 {'fails' if clk4 else 'ok'}", flush=True)
        figures["ref_div_ratio_errors"] = len(failing)
        figures["clk4_ratio_error"] = int(clk4)

        for rate in ref_range:
            failing, clk4 = checked("ref_range", rate, lambda k: k, 4)
            print(f"ref_div at {rate} MHz: k failing {listed(failing)}, clk4 {'fails' if clk4 else 'ok'}", flush=True)
            figures[f"ref_div_errors_{rate}mhz"] = len(failing) + int(clk4)

        # Take the highest rate below which every rate passes
        best, passing = 0, True
        for rate in fb_sweep:
            failing, fb8 = checked("fb", rate, lambda m: 8 * m, 8)
            print(f"fb_div at {rate} MHz: m failing {listed(failing)}, fb8 {'fails' if fb8 else 'ok'}", flush=True)
            if rate == fb_sweep[0]:
                figures["fb_div_ratio_errors"] = len(failing)
                figures["fb8_ratio_error"] = int(fb8)
            if not failing and not fb8 and passing:
                best = rate
            else:
                passing = False
        figures["fb_div_max_mhz"] = best
    except (measure.MeasureError, waveform.WaveformError) as error:
        print(f"measure failed: {error}", file=sys.stderr)
        return 1

    for key, value in figures.items():
        print(f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
