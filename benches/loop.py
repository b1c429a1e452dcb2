#!/usr/bin/env python3
"""Closed-loop bench"""

import argparse
import json
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from irota import blocks, decks, extraction, loopstart, measure, model, ngspice, waveform

LEAVES = ("delay_cell", "converter", "bias", "pfd", "pump", "filter", "ref_div", "fb_div", "receiver", "tap_mux",
          "trig_buf")
REFERENCE = 312.5e6
START = 30e-9  # time for the ring to start and the dividers to give their first edges
WINDOW = (120e-9, 320e-9)  # two whole trigger periods for the power

# Start the reference counter at a count of one, as a reset would. From its operating point it can
# start anywhere up to 31, and its first divided edge would then come as late as 100 ns.
COUNTER = ".ic v({top}xref_div.c0)={volts} v({top}xref_div.c1)=0 v({top}xref_div.c2)=0 v({top}xref_div.c3)=0 v({top}xref_div.c4)=0"

# Blocks whose operating point the alignment run gives the whole core, and the nodes the core holds by .ic
GUIDED = ("xbias", "xring", "xfb_div", "xref_div", "xpfd", "xpump", "xfilter")
HELD = {"xtop.xring.p0", "xtop.xring.n0", "xtop.xfilter.zero"} | {f"xtop.xref_div.c{bit}" for bit in range(5)}

# Supply groups of the metered top level, by level and block; kit devices of a level take its None entry
# The drawn ring is one flat extracted cell, so its cells, converters and tap loads share one supply.
GROUPS = {
    "line": {"delay_cell": "line_cells", "converter": "line_converters", "tap_mux": "mux", "tap_mux_gate": "mux",
             "trig_buf": "trigger_buffers", "receiver": "receiver", None: "line_cells"},
    "irota": {"ref_div": "dividers", "fb_div": "dividers", "pfd": "pfd", "pump": "pump", "filter": "filter",
              "bias": "bias", "ring": "ring", "line": None},
}
BLOCKS = sorted({group for level in GROUPS.values() for group in level.values() if group})
SWITCHES = {"up": ("xpso", "xpsd", "pfet"), "down": ("xnso", "xnsd", "nfet")}
CLOSE_WINDOWS = 8  # irota_ctrl's limit on windows from closure to lock
START_LIMITS = {"first_up_error_pct": 10, "first_up_current_pct": 2, "first_down_current_pct": 2}


def metered_levels():
    """The line and top levels with the supply of every block on its own net, vdd_BLOCK.

    Each level gains one port for every group it holds, so the bench can meter each group through a
    zero-volt source. The devices and their connections are unchanged.
    """
    held = {}
    texts = []
    for level in ("line", "irota"):
        source = (ngspice.SPICE / f"{level}.spice").read_text()
        lines = []
        for line in source.splitlines():
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
        groups = {group for group in GROUPS[level].values() if group}
        if "line" in GROUPS[level]:
            groups |= held["line"]
        held[level] = groups
        ports = " ".join(f"vdd_{group}" for group in sorted(groups))
        output = []
        for line in lines:
            words = line.split()
            if not words or words[0].startswith("*"):
                output.append(line)
                continue
            if words[0].lower() == ".subckt" and words[1] == level:
                output.append(f"{line} {ports}")
                continue
            if words[0][0] in "Xx":
                named = [word for word in words if "=" in word]
                cut = words.index(named[0]) if named else len(words)
                callee = words[cut - 1]
                if callee == "line":
                    extra = " ".join(f"vdd_{group}" for group in sorted(held[callee]))
                    output.append(" ".join(words[:cut - 1] + [extra] + words[cut - 1:]))
                    continue
                if callee.startswith("sky130_fd_pr__"):
                    group = GROUPS[level].get(None)
                elif callee in GROUPS[level]:
                    group = GROUPS[level][callee]
                else:
                    raise ngspice.SimulationError(f"{level}.spice: block {callee} has no supply group")
            else:
                group = GROUPS[level].get(None)
            if "vdd" in (word.lower() for word in words):
                if not group:
                    raise ngspice.SimulationError(f"{level}.spice: {words[0]} uses vdd outside every supply group")
                words = [f"vdd_{group}" if word.lower() == "vdd" else word for word in words]
            output.append(" ".join(words))
        texts.append("\n".join(output))
    if held["irota"] != set(BLOCKS):
        raise ngspice.SimulationError(f"the metered levels hold {sorted(held['irota'])}, not {BLOCKS}")
    return "\n".join(texts) + "\n"


def switch_currents():
    """Device current vectors of each source's two steering switches, whose sum is that source's current."""
    return {source: [f"@m.xtop.xpump.{switch}.msky130_fd_pr__{kind}_01v8[id]" for switch in (out, dump)]
            for source, (out, dump, kind) in SWITCHES.items()}


def top(k, m, band, volts):
    """The whole core with its sources: reference, trigger, codes and the pulse generator loads."""
    return f"""{ngspice.header()}{ngspice.netlist(*LEAVES, "ring")}{metered_levels()}{extraction.line_hop()[0]}
.option method=trap klu
{decks.supply()}* one supply for each block, each of the supply's value
{"".join(f"Vdd_{block} vdd_{block} 0 {{vdd}}{chr(10)}" for block in BLOCKS)}
* reference and trigger with 100 ps edges behind 50 ohm
Vref ref_src 0 pulse(0 {{vdd}} 0 100p 100p {1 / REFERENCE / 2 - 100e-12:.4g} {1 / REFERENCE:.6g})
Rref ref_src ref_in 50
Vtrig trig_src 0 pulse(0 {{vdd}} 150n 100p 100p 8n 100n)
Rtrig trig_src trig_in 50

* settings from the control registers, pump enable from a source
{decks.code("k", ["k0", "k1", "k2", "k3", "k4"], k, volts)}{decks.code("m", ["m0", "m1"], m, volts)}{decks.code("band", ["band0", "band1", "band2"], band, volts)}{decks.code("preset", ["preset"], 0, volts)}Vpump pump_src 0 pulse(0 {{vdd}} 1 100p 100p 1 2)
Rpump pump_src pump_en 1k
Xtop ref_in trig_in {" ".join(f"trig{i}" for i in range(10))} k0 k1 k2 k3 k4 m0 m1 band0 band1 band2 preset pump_en clk_logic fb8 vctrl vdd 0 {" ".join(f"vdd_{block}" for block in BLOCKS)} irota

* pulse generator inputs and the logic's clock and counter inputs
{"".join(f"Ctrig{i} trig{i} 0 50f{chr(10)}" for i in range(10))}Cclk clk_logic 0 20f
Cfb8 fb8 0 20f
"""


def started(k, m, band, vstart, volts, held=""):
    """The whole core at the preset vctrl, its ring held apart at the start and its reference counter at one."""
    return f"""{top(k, m, band, volts)}
{held}.ic v(vctrl)={vstart:.5f} v(xtop.xfilter.zero)={vstart:.5f} v(xtop.xring.p0)={volts} v(xtop.xring.n0)={volts - 0.8}
{COUNTER.format(top="xtop.", volts=volts)}"""


def align_deck(k, m, band, vstart, volts, held=""):
    """The core without its line from the whole core's start, to find where the dividers put their first edges.

    The line is left out, which took about three quarters of the run and does not move the ring
    while it is idle. The PFD stays as both dividers' load, held cleared as in the core, and the
    pump and filter stay on vctrl, disabled, because the whole core's operating point needs theirs
    at ss_hot. It ends 1.2 comparison periods after START, which holds one divided reference and one
    feedback edge after START. Without mismatch its devices are those of the core, and its first
    feedback edge came within 1.1 ps of the whole core's at tt and 0.1 ps at ff_cold.
    """
    period = k / REFERENCE
    vectors = ["v(ref_k)", "v(fb)"]
    deck = f"""Irota closed loop without the line, first divider edges, k = {k}, m = {m}
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias", "tap_mux", "fb_div", "ref_div", "pfd", "pump", "filter", "ring")}
.option method=trap klu
{decks.supply()}
* reference with 100 ps edges behind 50 ohm, as the whole core has it
Vref ref_src 0 pulse(0 {{vdd}} 0 100p 100p {1 / REFERENCE / 2 - 100e-12:.4g} {1 / REFERENCE:.6g})
Rref ref_src ref_in 50

* filter node held at the preset through 100 ohm
Vvctrl vctrl_src 0 dc {vstart:.5f}
Rvctrl vctrl_src vctrl 100

* settings from the control registers, pump disabled
{decks.code("k", ["k0", "k1", "k2", "k3", "k4"], k, volts)}{decks.code("m", ["m0", "m1"], m, volts)}{decks.code("band", ["band0", "band1", "band2"], band, volts)}{decks.code("preset", ["preset"], 0, volts)}{decks.code("pump", ["pump_en"], 0, volts)}
* the core's blocks but the line, as irota.spice joins them
Xref_div ref_in k0 k1 k2 k3 k4 ref_k clk_logic vdd 0 ref_div
Xpfd ref_k fb pump_en up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb k0 k1 k2 k3 k4 vctrl vdd 0 pump
Xfilter vctrl preset vpre vdd 0 filter
Xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
Xfb_div ck0 m0 m1 fb8 fb vdd 0 fb_div
Cclk clk_logic 0 20f
Cfb8 fb8 0 20f

{held}.ic v(xring.p0)={volts} v(xring.n0)={volts - 0.8} v(xfilter.zero)={vstart:.5f}
{COUNTER.format(top="", volts=volts)}
.control
tran 50p {START + 1.2 * period:.4g}
set wr_singlescale
set wr_vecnames
wrdata align.txt {" ".join(vectors)}
.endc
.end
"""
    return deck, vectors


def core_guess(log, m, volts):
    """A .nodeset card for the whole core from the alignment run's operating point.

    The whole core needed about 3,400 iterations of gmin stepping for its operating point (45 s at
    tt). With every block but the line from the alignment run, and the line from the ring's cells
    and its select code, direct iteration converges in about 200.
    """
    points = decks.operating_point(log)
    return (decks.nodeset(points, GUIDED, within="xtop.", skip=HELD)
            + decks.guesses(decks.line_guesses(points, m, volts, "xtop.xline")))


def transistor_deck(k, m, band, vstart, volts, start, cycles, held=""):
    """Ten reference cycles on transistors, started in lock with the reference delayed and the pump
    enabled as start (an Alignment) gives, so the run starts with a known phase error.

    The run ends 11 periods after the pump is enabled, the lag and the enable margin (2.5 ns) after
    the eleventh reference edge that the count and phase need, and no earlier than the power window.
    """
    period = k / REFERENCE
    currents = [vector for pair in switch_currents().values() for vector in pair]
    vectors = ["v(ref_in)", "v(xtop.ref_k)", "v(xtop.fb)", "v(xtop.ck0)", "v(vctrl)", "v(xtop.xfilter.zero)",
               "v(pump_en)", "i(Vdd)", "v(trig_in)", "v(xtop.up)", "v(xtop.dn)"] + [f"v(trig{i})" for i in range(10)]
    vectors += [f"i(Vdd_{block})" for block in BLOCKS] + currents
    stop = max(start.enable + (cycles + 1) * period, WINDOW[1] + 5e-9)
    deck = f"""Irota closed loop on transistors, k = {k}, m = {m}
{started(k, m, band, vstart, volts, held)}
.control
save {" ".join(vectors)}
alter @Vref[pulse] = [ 0 {volts} {start.delay:.6g} 100p 100p {1 / REFERENCE / 2 - 100e-12:.4g} {1 / REFERENCE:.6g} ]
alter @Vpump[pulse] = [ 0 {volts} {start.enable:.6g} 100p 100p 1 2 ]
tran 50p {stop:.4g}
set wr_singlescale
set wr_vecnames
wrdata loop.txt {" ".join(vectors)}
.endc
.end
"""
    return deck, vectors


def full_deck(k, m, band, vstart, volts, stop):
    """The whole loop on transistors, pump on from the start, from the preset band and vctrl."""
    vectors = ["v(xtop.ref_k)", "v(xtop.fb)", "v(xtop.ck0)", "v(vctrl)", "i(Vdd)", "v(trig_in)"]
    vectors += [f"v(trig{i})" for i in range(10)] + [f"i(Vdd_{block})" for block in BLOCKS]
    deck = f"""Irota closed loop on transistors, whole settling, k = {k}, m = {m}
{started(k, m, band, vstart, volts)}
.control
alter @Vpump[pulse] = [ 0 {volts} 0 100p 100p 1 2 ]
alter @Vref[pulse] = [ 0 {volts} {0.2 * k / REFERENCE:.4g} 100p 100p {1 / REFERENCE / 2 - 100e-12:.4g} {1 / REFERENCE:.6g} ]
tran 50p {stop:.4g}
set wr_singlescale
set wr_vecnames
wrdata full.txt {" ".join(vectors)}
.endc
.end
"""
    return deck, vectors


def full(k, m, band, vstart, volts, stop, folder):
    """Run the whole loop on transistors and print its lock, steps and power."""
    comparison = REFERENCE / k
    deck, vectors = full_deck(k, m, band, vstart, volts, stop)
    print(f"whole transistor loop: {stop * 1e6:.2f} us", flush=True)
    started = clock.monotonic()
    ngspice.run(deck, folder, "full")
    seconds = clock.monotonic() - started
    wave = waveform.read_wrdata(folder / "full.txt", vectors)
    time, half = wave.time, volts / 2
    state = measure.lock_state(measure.crossings(time, wave["v(xtop.ref_k)"], half, "rise"),
                               measure.crossings(time, wave["v(xtop.fb)"], half, "rise"), comparison * 8 * m,
                               measure.crossings(time, wave["v(xtop.ck0)"], half, "rise"), 1 / comparison)
    window = (stop - 1e-6, stop)
    triggers = [measure.crossings(time, wave[f"v(trig{i})"], half, "rise") for i in range(10)]
    launches = measure.crossings(time, wave["v(trig_in)"], half, "rise")
    means = [measure.step_mean(measure.steps([edge[(edge > launch) & (edge < launch + 20e-9)] for edge in triggers]))
             for launch in launches if window[0] < launch < window[1] - 20e-9]
    print(f"full_seconds = {seconds:.0f}")
    print(f"full_frequency_error_ppm = {state.frequency_error * 1e6:.1f}")
    print(f"full_phase_error_ps = {state.phase_error_max * 1e12:.2f}")
    if state.lock_time is not None:
        print(f"full_lock_time_us = {state.lock_time * 1e6:.3f}")
    if means:
        print(f"full_step_mean_ps = {np.mean(means) * 1e12:.3f}")
    supplies = ["i(Vdd)"] + [f"i(Vdd_{block})" for block in BLOCKS]
    power = sum(measure.delivered_power(time, wave[supply], volts, *window) for supply in supplies)
    print(f"full_power_mw = {power * 1e3:.3f}")
    print(f"full_locked = {int(state.locked)}")


def compile_ctrl(folder, k, band, count):
    """irota_ctrl and its bench wrapper, compiled by Icarus for d_cosim, started at the band search's end."""
    out = Path(folder) / "ctrl.vvp"
    command = ["iverilog", "-g2012", "-P", f"loop_ctrl.K={k}", "-P", f"loop_ctrl.BAND={band}", "-P",
               f"loop_ctrl.COUNT={count}", "-o", str(out), str(ngspice.ROOT / "rtl/irota_ctrl.sv"),
               str(ngspice.ROOT / "benches/logic/loop_ctrl.sv")]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ngspice.SimulationError("iverilog is not on PATH") from None
    if done.returncode != 0 or not out.exists():
        raise ngspice.SimulationError(f"iverilog failed on the loop's logic: {(done.stderr or done.stdout).strip()}")
    return out


def settling_deck(k, m, band, table, delays, vpre, offset, stop, volts, ctrl):
    """Transistor pfd, pump and filter around a behavioural oscillator and dividers fitted at this corner,
    with irota_ctrl (compiled to ctrl) acting through d_cosim from the end of its band search.

    The oscillator holds the band's measured tuning curve, and each divider its measured delay. The
    run starts at the preset voltage and stops when the logic asserts locked.
    """
    controls = " ".join(f"{v:.4f}" for v, _ in table)
    frequencies = " ".join(f"{f:.6g}" for _, f in table)
    vectors = ["v(ref_k)", "v(fb)", "v(vctrl)", "v(ring)", "v(preset)", "v(pump_en)", "v(locked)", "v(cal_fail)",
               "v(lost)"] + [f"v(band{bit})" for bit in range(3)]
    deck = f"""Irota loop settling run with its logic, k = {k}, m = {m}
{ngspice.header()}{ngspice.netlist("pfd", "pump", "filter")}
.option method=trap klu
{decks.supply()}
* behavioural reference, oscillator and dividers, fitted at this corner
Vref ref_ctl 0 0
Aref ref_ctl ref_d reference
.model reference d_osc(cntl_array=[0 1] freq_array=[{REFERENCE} {REFERENCE}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Aring vctrl ring_d oscillator
.model oscillator d_osc(cntl_array=[{controls}] freq_array=[{frequencies}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
Aref_div ref_d ref_kd ref_divider
.model ref_divider d_fdiv(div_factor={k} high_cycles={k // 2} i_count=0 rise_delay={delays[0]:.4g} fall_delay={delays[0]:.4g})
Afb_div ring_d fb_d fb_divider
.model fb_divider d_fdiv(div_factor={8 * m} high_cycles={4 * m} i_count={offset} rise_delay={delays[1]:.4g} fall_delay={delays[1]:.4g})
Abridge [ref_kd fb_d ring_d] [ref_k fb ring] bridge
.model bridge dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)

* logic clock (reference over four) and fb8, as the dividers give them
Aclk_div ref_d clk_d clk_divider
.model clk_divider d_fdiv(div_factor=4 high_cycles=2 i_count=0 rise_delay=1e-11 fall_delay=1e-11)
Afb8_div ring_d fb8_d fb8_divider
.model fb8_divider d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1e-11 fall_delay=1e-11)

* irota_ctrl through d_cosim; its registers reach the analog side through 100 ps bridges
Actrl [clk_d fb8_d] [preset_d pump_en_d busy_d locked_d lost_d cal_fail_d band2_d band1_d band0_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{ctrl}"] delay=1e-11
Actrl_out [preset_d pump_en_d busy_d locked_d lost_d cal_fail_d band2_d band1_d band0_d] [preset pump_en busy locked lost cal_fail band2 band1 band0] outputs
.model outputs dac_bridge(out_low=0 out_high={{vdd}} t_rise=100p t_fall=100p)

* transistor phase detector, pump and filter
{decks.code("k", ["k0", "k1", "k2", "k3", "k4"], k, volts)}Xpfd ref_k fb pump_en up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb k0 k1 k2 k3 k4 vctrl vdd 0 pump
Xfilter vctrl preset vpre vdd 0 filter
Vpre vpre_src 0 dc {vpre:.5f}
Rpre vpre_src vpre 2k

.ic v(vctrl)={vpre:.5f} v(xfilter.zero)={vpre:.5f}
.control
stop when v(locked) > {volts / 2}
tran 250p {stop:.4g}
set wr_singlescale
set wr_vecnames
wrdata settle.txt {" ".join(vectors)}
.endc
.end
"""
    return deck, vectors


def table_scale(ring, band, vlock, target):
    """Factor that takes the ring table's band through the search's lock point."""
    return target / ring.frequency(band, vlock)


def tuning_table(ring, band, vlock, target):
    """The band's measured tuning curve, scaled to pass through the search's lock point, clamped low."""
    scale = table_scale(ring, band, vlock, target)
    return [(v, max(scale * ring.frequency(band, v), 0.1 * target)) for v in np.linspace(0.1, 1.7, 17)]


def generator():
    """Where a recorded parameter file comes from: the make target and the commit it ran on."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ngspice.ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        commit = "unknown"
    return f"generated by make model-cases (benches/loop.py --model --record) on commit {commit}; do not edit"


def model_bench(where, folder, record=None):
    """Measure every block the model needs at this corner, then run the model over the 17 settings."""
    print(f"model bench at {where['name']}: block measurements", flush=True)
    started = clock.monotonic()
    data = blocks.measure(folder, where["name"])
    parameters = model.Parameters.from_dict(data)
    print(f"block measurements took {clock.monotonic() - started:.0f} s", flush=True)
    if record:
        Path(record).parent.mkdir(parents=True, exist_ok=True)
        Path(record).write_text(json.dumps(dict(data, generator=generator()), indent=1) + "\n")
        print(f"parameters recorded in {record}", flush=True)

    # Run band search, linearised loop and lock for every setting
    started = clock.monotonic()
    results = model.analyse(parameters)
    print(f"model took {clock.monotonic() - started:.0f} s", flush=True)
    pump = parameters.pump
    print(f"filter_r_kohm = {parameters.filter.r / 1e3:.3f}")
    print(f"filter_c1_pf = {parameters.filter.c1 * 1e12:.3f}")
    print(f"filter_c2_pf = {parameters.filter.c2 * 1e12:.4f}")
    print(f"pump_up_slope_ua = {pump.up_slope * 1e6:.3f}")
    print(f"pump_down_slope_ua = {pump.down_slope * 1e6:.3f}")
    print(f"pump_static_error_ps = {pump.static_error(pump.code, pump.at) * 1e12:.1f}")
    print(f"preset_vctrl = {parameters.vpre:.4f}")
    for result in results:
        prefix = f"k{result.k}_"
        print(f"{prefix}band = {result.band}")
        print(f"{prefix}count = {result.count}")
        if result.vctrl is not None:
            print(f"{prefix}vctrl = {result.vctrl:.4f}")
            print(f"{prefix}alpha_per_v = {result.alpha:.4f}")
            print(f"{prefix}phase_margin_deg = {result.margins.phase_margin:.2f}")
            print(f"{prefix}bandwidth_mhz = {result.margins.bandwidth / 1e6:.4f}")
        if result.lock_time is not None:
            print(f"{prefix}lock_time_us = {result.lock_time * 1e6:.3f}")
        print(f"{prefix}locked = {int(result.locked)}")
    found = model.summary(results)
    print(f"phase_margin_deg = {found.phase_margin:.2f}")
    print(f"lock_time_us = {found.lock_time * 1e6:.3f}")
    print(f"bandwidth_min_mhz = {found.bandwidth_min / 1e6:.4f}")
    print(f"bandwidth_max_mhz = {found.bandwidth_max / 1e6:.4f}")
    print(f"settings_locked = {found.settings_locked}")
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--k", type=int, default=8)
    parser.add_argument("--m", type=int, help="feedback multiplier (default: the logic's choice for k)")
    parser.add_argument("--band", type=int, help="band to lock in, in place of the bench's own band search")
    parser.add_argument("--out", help="folder for the run's decks and waveforms")
    parser.add_argument("--full", type=float, default=0, help="run the whole loop on transistors for this long, s")
    parser.add_argument("--model", action="store_true", help="measure the blocks and run the model only")
    parser.add_argument("--record", help="write the model's measured parameters to this file")
    args = parser.parse_args()
    where = ngspice.corner()
    volts, k = where["vdd"], args.k
    m = model.setting(k) if args.m is None else args.m
    comparison = REFERENCE / k
    period = 1 / comparison
    ring = comparison * 8 * m
    if args.out:
        folder = Path(args.out).resolve()
        folder.mkdir(parents=True, exist_ok=True)
    else:
        folder = ngspice.workdir("loop_full" if args.full else "model" if args.model else "loop")
    if args.model:
        return model_bench(where, folder, args.record)

    # Find the preset band and vctrl at this corner
    print(f"loop bench at {where['name']}: band and vctrl search", flush=True)
    started = clock.monotonic()
    band, vstart, slope, _ = decks.find_lock(k, m, volts, folder, band=args.band)
    print(f"preset band {band}, vctrl {vstart:.4f} V, {clock.monotonic() - started:.0f} s", flush=True)
    if args.full:
        full(k, m, band, vstart, volts, args.full, folder)
        return 0

    # Find the first divider edges, then align the reference and the pump enable to them
    lag = 0.02 * period
    cycles = 10
    guiding = decks.guiding()
    held = ""
    if guiding:
        held = decks.nodeset(decks.operating_point((folder / "search.log").read_text()), ("xbias", "xfb_div"))
    deck, vectors = align_deck(k, m, band, vstart, volts, held)
    print("alignment run: first divider edges", flush=True)
    started = clock.monotonic()
    log = ngspice.run(deck, folder, "align")
    aligned = waveform.read_wrdata(folder / "align.txt", vectors)
    half = volts / 2
    edges = {vector: measure.crossings(aligned.time, aligned[vector], half, "rise") for vector in vectors}
    start = loopstart.alignment(edges["v(ref_k)"], edges["v(fb)"], START, lag, period)
    print(f"alignment run took {clock.monotonic() - started:.0f} s", flush=True)

    # Measure the blocks for the model in the preset band, the dividers at this run's k and m
    print(f"block measurements for the model in band {band}", flush=True)
    started = clock.monotonic()
    measured = model.Parameters.from_dict(blocks.measure(folder, where["name"], bands=[band], setting=(k, m)))
    ref_delay, fb_delay = measured.reference_delay, measured.feedback_delay
    print(f"block measurements took {clock.monotonic() - started:.0f} s", flush=True)

    # Run ten reference cycles on transistors, started in lock, and settle the behavioural loop beside it
    held = core_guess(log, m, volts) if guiding else ""
    deck, vectors = transistor_deck(k, m, band, vstart, volts, start, cycles, held)
    table = tuning_table(measured.ring, band, vstart, ring)
    count = model.window_count(measured.scaled(table_scale(measured.ring, band, vstart, ring), bands=[band]), k, band)
    offset = 2 * m
    windows = 32 * k * 4 / REFERENCE
    settle_stop = 20 * 4 / REFERENCE + (CLOSE_WINDOWS + 1) * windows
    settling, settle_vectors = settling_deck(k, m, band, table, (ref_delay, fb_delay), measured.vpre, offset,
                                             settle_stop, volts, compile_ctrl(folder, k, band, count))
    print(f"transistor run: {cycles} reference cycles from a {lag * 1e12:.0f} ps lag, reference delayed by "
          f"{start.delay * 1e9:.3f} ns, pump enabled at {start.enable * 1e9:.3f} ns", flush=True)
    print(f"settling run: irota_ctrl from the end of its band search (band {band}, window count {count}), "
          f"vctrl from the preset {measured.vpre:.4f} V, {offset} ring cycles of phase error, until locked or "
          f"{settle_stop * 1e6:.1f} us", flush=True)

    def timed(item):
        text, name = item
        begun = clock.monotonic()
        ngspice.run(text, folder, name)
        return clock.monotonic() - begun

    with ThreadPoolExecutor(max_workers=2) as pool:
        seconds, settle_seconds = pool.map(timed, [(deck, "transistor"), (settling, "settle")])
    print(f"transistor run took {seconds:.0f} s, settling run {settle_seconds:.0f} s", flush=True)
    wave = waveform.read_wrdata(folder / "loop.txt", vectors)
    time = wave.time
    enable = start.enable

    # Count and phase over the ten cycles after the pump is enabled
    ref_edges = measure.crossings(time, wave["v(xtop.ref_k)"], half, "rise")
    fb_edges = measure.crossings(time, wave["v(xtop.fb)"], half, "rise")
    ring_edges = measure.crossings(time, wave["v(xtop.ck0)"], half, "rise")
    ref_edges = ref_edges[ref_edges > enable][:cycles + 1]
    if len(ref_edges) < cycles + 1:
        raise measure.MeasureError(f"found {len(ref_edges)} reference edges after the pump was enabled, need {cycles + 1}")
    counted = int(np.sum((fb_edges > ref_edges[0] - period / 2) & (fb_edges <= ref_edges[-1] - period / 2)))
    phase = measure.edge_delays(ref_edges - period / 2, fb_edges) - period / 2
    vctrl = np.interp(ref_edges, time, wave["v(vctrl)"])
    right_count = counted == cycles

    # Judge the correction by the filter's integrating node, which holds the net charge. vctrl at a
    # reference edge also carries the resistor's drop of a pulse in flight, which after an overshoot
    # at large k left vctrl below its start while the charge had gone up.
    integral = np.interp(ref_edges, time, wave["v(xtop.xfilter.zero)"])
    right_sign = loopstart.corrects(phase, integral)
    inside = ring_edges[(ring_edges > ref_edges[0]) & (ring_edges <= ref_edges[-1])]
    if len(inside) < 2:
        raise measure.MeasureError("fewer than two ring edges inside the ten reference cycles")
    ring_mhz = (len(inside) - 1) / (inside[-1] - inside[0]) / 1e6

    # First comparison after enable: net up pulse against the lag at the PFD, source currents against final
    closure = measure.crossings(time, wave["v(pump_en)"], half, "rise")
    if len(closure) != 1:
        raise measure.MeasureError(f"found {len(closure)} rising pump_en edges, need 1")
    first = loopstart.first_comparison(time, wave["v(xtop.up)"], wave["v(xtop.dn)"],
                                       measure.crossings(time, wave["v(xtop.ref_k)"], half, "rise"), fb_edges,
                                       closure[0], half)
    middle = min(first.reference, first.feedback)
    start_currents = {source: loopstart.current_error_pct(time, wave[out] + wave[dump],
                                                          (middle - period / 2, middle + period / 2),
                                                          (ref_edges[-2], ref_edges[-1]))
                      for source, (out, dump) in switch_currents().items()}
    start_figures = {"first_up_error_pct": first.error_pct, "first_up_current_pct": start_currents["up"],
                     "first_down_current_pct": start_currents["down"]}
    clean_start = all(abs(start_figures[name]) <= limit for name, limit in START_LIMITS.items())

    # Steps and power with triggers at 10 MHz, over two whole trigger periods
    window = WINDOW
    triggers = [measure.crossings(time, wave[f"v(trig{i})"], half, "rise") for i in range(10)]
    launches = measure.crossings(time, wave["v(trig_in)"], half, "rise")
    means, every = [], []
    # Take the launches whose triggers all fall inside the run
    for launch in launches[(launches > START) & (launches + 20e-9 < time[-1])]:
        steps = measure.steps([edge[(edge > launch) & (edge < launch + 20e-9)] for edge in triggers])
        means.append(measure.step_mean(steps))
        every.append(steps)
    if not means:
        raise measure.MeasureError("no trigger launch inside the transistor run")
    supplies = ["i(Vdd)"] + [f"i(Vdd_{block})" for block in BLOCKS]
    power = sum(measure.delivered_power(time, wave[supply], volts, *window) for supply in supplies)

    # Supply current of each block over the same window
    block_currents = {block: -loopstart.mean_current(time, wave[f"i(Vdd_{block})"], *window) for block in BLOCKS}
    total = -sum(loopstart.mean_current(time, wave[supply], *window) for supply in supplies)

    # Model from the transistor run's state at its first comparison: lag, vctrl, the C1 node, and the ring's
    # frequency while the loop was still open. The whole core's ring runs a few hundredths of a percent off
    # the search deck's at the same vctrl, which over ten comparisons would be most of the difference.
    # At small k the pump is enabled before START, so the window then opens 10 ns before the enable
    opened = min(START, enable - 10e-9)
    open_edges = ring_edges[(ring_edges > opened) & (ring_edges < ref_edges[0])]
    if len(open_edges) < 4:
        raise measure.MeasureError(f"found {len(open_edges)} ring edges before the first comparison, need 4")
    open_hz = (len(open_edges) - 1) / (open_edges[-1] - open_edges[0])
    anchor = open_hz / measured.ring.frequency(band, vstart)
    parameters = measured.scaled(anchor, bands=[band])
    first_vctrl = float(np.interp(ref_edges[0], time, wave["v(vctrl)"]))
    first_node = float(np.interp(ref_edges[0], time, wave["v(xtop.xfilter.zero)"]))
    responses = model.step_response(parameters, k, band, first_vctrl, first_node, phase[0], len(phase))
    model_error = model.response_error(responses, phase)

    settle = waveform.read_wrdata(folder / "settle.txt", settle_vectors)
    logic = loopstart.logic_run(settle.time, settle["v(preset)"], settle["v(pump_en)"], settle["v(locked)"], half)
    final = {name: settle[f"v({name})"][-1] > half for name in ("cal_fail", "lost")}
    logic_band = sum(int(settle[f"v(band{bit})"][-1] > half) << bit for bit in range(3))
    if logic_band != band or any(final.values()):
        raise measure.MeasureError(f"the logic ended with band {logic_band}, cal_fail {int(final['cal_fail'])} and lost "
                                   f"{int(final['lost'])} in a run of band {band}")
    state = measure.lock_state(measure.crossings(settle.time, settle["v(ref_k)"], half, "rise"),
                               measure.crossings(settle.time, settle["v(fb)"], half, "rise"), ring,
                               measure.crossings(settle.time, settle["v(ring)"], half, "rise"), period)

    # Report each figure with its run
    print(f"preset_band = {band}")
    print(f"preset_vctrl = {vstart:.4f}")
    print(f"ring_gain_mhz_per_v = {slope / 1e6:.2f}")
    print(f"transistor_seconds = {seconds:.0f}")
    print(f"settle_seconds = {settle_seconds:.0f}")
    print(f"align_delay_ns = {start.delay * 1e9:.4f}")
    print(f"pump_enable_ns = {start.enable * 1e9:.4f}")
    print(f"ref_div_delay_ps = {ref_delay * 1e12:.1f}")
    print(f"fb_div_delay_ps = {fb_delay * 1e12:.1f}")
    print(f"transistor_count = {counted}")
    print(f"transistor_ring_mhz = {ring_mhz:.3f}")
    print(f"transistor_phase_first_ps = {phase[0] * 1e12:.1f}")
    print(f"transistor_phase_last_ps = {phase[-1] * 1e12:.1f}")
    print(f"transistor_vctrl_move_mv = {(vctrl[-1] - vctrl[0]) * 1e3:.2f}")
    print(f"transistor_integral_move_mv = {(integral[-1] - integral[0]) * 1e3:.2f}")
    print(f"transistor_right_count = {int(right_count)}")
    print(f"transistor_right_sign = {int(right_sign)}")
    print(f"set_lag_ps = {lag * 1e12:.1f}")
    print(f"first_lag_ps = {first.lag * 1e12:.1f}")
    print(f"first_up_width_ps = {first.up_width * 1e12:.1f}")
    print(f"first_down_width_ps = {first.down_width * 1e12:.1f}")
    print(f"first_up_ps = {first.net * 1e12:.1f}")
    for name, value in start_figures.items():
        print(f"{name} = {value:.2f}")
    print(f"transistor_started = {int(clean_start)}")
    print(f"settle_frequency_error_ppm = {state.frequency_error * 1e6:.1f}")
    print(f"settle_phase_error_ps = {state.phase_error_max * 1e12:.2f}")
    if state.lock_time is not None:
        print(f"settle_lock_time_us = {state.lock_time * 1e6:.3f}")
    print(f"settle_locked = {int(state.locked)}")
    print(f"logic_window_count = {count}")
    print(f"logic_closed_us = {logic.closed * 1e6:.3f}")
    print(f"logic_locked_us = {logic.lock_time * 1e6:.3f}")
    print(f"open_ring_mhz = {open_hz / 1e6:.4f}")
    print(f"model_ring_anchor = {anchor:.5f}")
    print(f"model_static_error_ps = {parameters.pump.static_error(k, first_vctrl) * 1e12:.1f}")
    for index, (simulated, modelled) in enumerate(zip(phase, responses)):
        print(f"phase{index}_ps = {simulated * 1e12:.1f} {modelled * 1e12:.1f}")
    print(f"model_error_pct = {model_error:.2f}")
    print(f"step_mean_ps = {np.mean(means) * 1e12:.3f}")
    print(f"launches = {len(every)}")
    print("steps_ps = " + " ".join(f"{step * 1e12:.3f}" for step in np.mean(every, axis=0)))
    print("trigger_ps = " + " ".join(f"{when * 1e12:.3f}" for when in np.concatenate([[0.0], np.cumsum(np.mean(every, axis=0))])))
    print(f"power_mw = {power * 1e3:.3f}")
    for block, current in block_currents.items():
        print(f"current_{block}_ma = {current * 1e3:.4f}")
    print(f"current_total_ma = {total * 1e3:.4f}")
    print(f"locked = {int(state.locked and right_count and right_sign and clean_start)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError, model.ParameterError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
