#!/usr/bin/env python3
"""Random jitter estimate"""

import resource
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from irota import blocks, decks, jitter, loopstart, measure, model, ngspice, waveform  # noqa: E402

K, M = 8, 1
REFERENCE = 312.5e6
LOW, HIGH = 10e3, 19.5e6
OFFSETS = np.unique(np.concatenate((np.logspace(4, np.log10(3e7), 151), [1e6, HIGH])))

# Kick run at 200 steps a cycle, since 50 is enough for frequency but not for an edge's timing
STEPS = 200
LEAD = 6
SETTLED = 3
SPACING = 2
SETTLE = 1.0
CHARGE = 4e-15
KICK_EDGE = 2e-12
KICK_FLAT = 8e-12
SINGLES = 24
PARTNERS = 4
DOUBLES = 4

CELLS = 8
NODES = [f"{side}{cell}" for cell in range(CELLS) for side in "pn"]
VECTORS = ["v(vbn)", "v(vbp)", "v(vbc)"] + [f"v(xring.{node})" for node in NODES]

# Noise deck, without KLU, which breaks .noise
INSTANTS = 24
SWEEP = "dec 5 1k 1g"
FIT_BAND = (1e3, 1e8)
CAPACITANCE_BAND = (1e7, 3e8)
SENSITIVITY_AT = 1e3
GAINS = ["p0_vbn", "p0_vbp", "n0_vbn", "n0_vbp"]

# Reset pulse run
PFD_COMPARISONS = 2
PFD_EDGE = 100e-12


def used():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Timer:
    """Wall and ngspice CPU seconds of each part of the bench."""

    def __init__(self):
        self.parts = []
        self.wall = self.cpu = 0.0

    def start(self):
        self.wall, self.cpu = clock.monotonic(), used()

    def stop(self, name):
        wall, cpu = clock.monotonic() - self.wall, used() - self.cpu
        self.parts.append((name, wall, cpu))
        print(f"{name}: {wall:.1f} s wall, {cpu:.1f} s CPU", flush=True)


def read(path, names):
    try:
        return waveform.read_wrdata(path, names)
    except waveform.WaveformError as error:
        raise measure.MeasureError(str(error)) from None


# Kick run

def kick_plan(period):
    """(time, node, charge) of each kick, one every SPACING cycles, stepping once round the cycle.

    The singles on p0 step evenly round the cycle. Every sixth single is followed by one of twice its
    charge at the same phase, and a kick on n0 sits halfway between two singles at four places, so
    every kick lies at least SPACING cycles after the one before. The signs alternate, because the
    fit trades a shift common to every kick against the free-running period, and only kicks of both
    signs set that shift apart from the sensitivity.
    """
    kicks = [(number / SINGLES, "p0", (-1) ** number * CHARGE) for number in range(SINGLES)]
    kicks += [(number * (SINGLES // DOUBLES) / SINGLES, "p0", 2 * CHARGE) for number in range(DOUBLES)]
    kicks += [((number * (SINGLES // PARTNERS) + 3.5) / SINGLES, "n0", (-1) ** number * CHARGE)
              for number in range(PARTNERS)]
    kicks.sort(key=lambda kick: (kick[0], abs(kick[2])))
    return [((LEAD + index * SPACING + share) * period, node, charge)
            for index, (share, node, charge) in enumerate(kicks)]


def kick_source(node, plan):
    """A current source that injects the plan's kicks into one ring node."""
    corners = ["0 0"]
    for time, target, charge in plan:
        if target == node:
            current = charge / (KICK_FLAT + KICK_EDGE)
            corners += [f"{time:.6e} 0", f"{time + KICK_EDGE:.6e} {current:.6g}",
                        f"{time + KICK_EDGE + KICK_FLAT:.6e} {current:.6g}", f"{time + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    rows = [" ".join(corners[start:start + 4]) for start in range(0, len(corners), 4)]
    return f"Ikick_{node} 0 xring.{node} pwl(\n+ " + "\n+ ".join(rows) + " )\n"


def kick_deck(band, vctrl, volts, plan, period, folder):
    """The free-running ring at vctrl with the kicks."""
    stop = plan[-1][0] + (SPACING + 0.5) * period
    tstep = period / STEPS
    return f"""Irota ring impulse sensitivity, k = {K}, m = {M}
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias", "tap_mux", "ring")}
.option method=trap klu
{decks.supply()}
* control voltage and band from sources
Vvctrl vctrl 0 dc {vctrl:.6f}
{decks.code("band", ["band0", "band1", "band2"], band, volts)}
* bias and ring, with a divider input gate as ck0's load
Xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
Cvpre vpre 0 1p
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
Xdivider ck0 0 0 0 0 divider vdd 0 tap_mux

* kicks
{kick_source("p0", plan)}{kick_source("n0", plan)}
{blocks.running_start(volts)}.control
option rshunt={blocks.RSHUNT:g}
tran {tstep:.4g} {stop:.6g} 0 {tstep:.4g}
set wr_singlescale
set wr_vecnames
wrdata {folder}/kicks.txt {" ".join(VECTORS)}
.endc
""", stop


@dataclass(frozen=True)
class KickRun:
    fit: jitter.Kicks
    points: list
    bias: dict
    swing: float


def edge_sets(data, start, stop):
    """Rising and falling zero crossings of every cell's differential output between start and stop.

    Cell 0's rising crossings come first, so kick phases count from them.
    """
    sets = []
    for cell in range(CELLS):
        plus, minus = data[f"v(xring.p{cell})"], data[f"v(xring.n{cell})"]
        for edge in ("rise", "fall"):
            times = measure.differential_crossings(data.time, plus, minus, edge)
            sets.append(times[(times > start) & (times < stop)])
    return sets


def kick_run(band, vctrl, volts, period, folder):
    """Kick shifts, and the ring's nodes at the instants of one cycle and its bias nets before the first kick."""
    plan = kick_plan(period)
    deck, stop = kick_deck(band, vctrl, volts, plan, period, folder)
    print(f"kick run: {len(plan)} kicks of +-{CHARGE * 1e15:g} and {2 * CHARGE * 1e15:g} fC over {stop * 1e9:.0f} ns "
          f"at {period / STEPS * 1e12:.0f} ps steps", flush=True)
    (folder / "kicks.txt").unlink(missing_ok=True)
    ngspice.run(deck, folder, "kicks")
    data = read(folder / "kicks.txt", VECTORS)
    if data.time[-1] < stop * 0.999:
        raise measure.MeasureError(f"the kick run ended at {data.time[-1]:.4g} s, not {stop:.4g} s")

    # Excess phase of every kick, seen at every cell's crossings
    times = np.array([time for time, _, _ in plan])
    fit = jitter.kick_shifts(edge_sets(data, SETTLED * period, data.time[-1]), times, SETTLE)

    # Ring nodes at the instants of one cycle before the first kick, from cell 0's rising crossing
    rises = edge_sets(data, SETTLED * period, times[0] - fit.period)[0]
    if len(rises) == 0:
        raise measure.MeasureError("no whole cycle comes before the first kick")
    instants = rises[0] + fit.period * np.arange(INSTANTS) / INSTANTS
    points = [{node: float(np.interp(instant, data.time, data[f"v(xring.{node})"])) for node in NODES}
              for instant in instants]
    inside = (data.time >= rises[0]) & (data.time <= rises[0] + fit.period)
    bias = {net: float(np.mean(data[f"v({net})"][inside])) for net in ("vbn", "vbp", "vbc")}
    swing = float(np.ptp(data["v(xring.p0)"][inside]))
    return KickRun(fit=fit, points=points, bias=bias, swing=swing), plan


# Ring noise run

def held(ring, values, probe=""):
    """Sources holding every node of a ring at the given voltages."""
    return "".join(f"Vh{ring}_{node} x{ring}.{node} 0 dc {values[node]:.6f}{' ac 1' if node == probe else ''}\n"
                   for node in NODES)


def ring_noise_deck(points, bias, folder):
    """Noise current into p0 and n0 of a ring held at each instant, and their gains from vbn and vbp.

    Every node of the ring is held by a source and its bias nets by ideal sources, so each .noise gives
    the current that the ring's own devices push into p0 or n0 at that instant. The source on p0 is
    the noise input, so the input-referred spectrum gives the node's admittance. The AC run drives
    vbn in phase and vbp in quadrature, so the real and imaginary parts of a node's current are its
    gains from the two. KLU is left out, since it breaks .noise.
    """
    runs = []
    for index, values in enumerate(points):
        runs += [f"alter Vhring_{node} dc={values[node]:.6f}" for node in NODES]
        for node in ("p0", "n0"):
            runs += [f"noise v(i{node}) Vhring_p0 {SWEEP}", "setplot previous",
                     f"wrdata {folder}/noise_{node}_{index}.txt onoise_spectrum inoise_spectrum"]
        runs += ["alter Vhring_p0 acmag=0", "alter Vbn acmag=1", "alter Vbp acmag=1",
                 f"ac lin 1 {SENSITIVITY_AT:g} {SENSITIVITY_AT:g}",
                 *[f"let {node}_{net} = {part}(i(vhring_{node}))" for node in ("p0", "n0")
                   for net, part in (("vbn", "real"), ("vbp", "imag"))],
                 f"wrdata {folder}/gain_{index}.txt {' '.join(GAINS)}",
                 "alter Vhring_p0 acmag=1", "alter Vbn acmag=0", "alter Vbp acmag=0"]
    control = "\n".join(runs)
    return f"""Irota ring node noise, k = {K}, m = {M}
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "tap_mux", "ring")}
{decks.supply()}
* bias nets from sources, vbp in quadrature for the AC run
Vbn vbn 0 dc {bias['vbn']:.6f} ac 0
Vbp vbp 0 dc {bias['vbp']:.6f} ac 0 90
Vbc vbc 0 dc {bias['vbc']:.6f}

* ring held, its current into p0 and n0 read as voltages
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
Xdivider ck0 0 0 0 0 divider vdd 0 tap_mux
{held("ring", points[0], "p0")}Hip0 ip0 0 Vhring_p0 1
Hin0 in0 0 Vhring_n0 1

.control
option rshunt={blocks.RSHUNT:g}
set wr_singlescale
set wr_vecnames
{control}
.endc
"""


@dataclass(frozen=True)
class RingNoise:
    frequencies: np.ndarray
    fits: dict
    misfit: float
    capacitance: float
    gains: dict


def spectrum(path, frequencies=None, names=("onoise_spectrum",)):
    """Frequencies and densities (squared) of a noise spectrum file, checked against the other spectra's frequencies."""
    data = read(path, list(names))
    if frequencies is not None and (len(data.time) != len(frequencies) or not np.allclose(data.time, frequencies)):
        raise measure.MeasureError(f"{path}: its frequencies differ from the other spectra")
    return data.time, [data[name] ** 2 for name in names]


def ring_noise(points, bias, folder):
    """White and flicker fits of p0's and n0's noise at each instant, p0's capacitance and the gains from vbn and vbp."""
    for path in list(folder.glob("noise_*.txt")) + list(folder.glob("gain_*.txt")):
        path.unlink()
    ngspice.run(ring_noise_deck(points, bias, folder), folder, "ring_noise")

    frequencies = None
    fits, capacitance, misfit = {}, [], 0.0
    for node in ("p0", "n0"):
        rows = []
        for index in range(INSTANTS):
            frequencies, (output, referred) = spectrum(folder / f"noise_{node}_{index}.txt", frequencies,
                                                       ("onoise_spectrum", "inoise_spectrum"))
            chosen = (frequencies >= FIT_BAND[0]) & (frequencies <= FIT_BAND[1])
            white, flicker, exponent, worst = jitter.white_and_flicker(frequencies[chosen], output[chosen])
            rows.append((white, flicker, exponent))
            misfit = max(misfit, worst)

            # Admittance of p0 from the input-referred spectrum, |Y|^2 = G^2 + (wC)^2
            if node == "p0":
                chosen = (frequencies >= CAPACITANCE_BAND[0]) & (frequencies <= CAPACITANCE_BAND[1])
                slope = np.polyfit((2 * np.pi * frequencies[chosen]) ** 2, output[chosen] / referred[chosen], 1)[0]
                if not slope > 0:
                    raise measure.MeasureError(f"p0's admittance at instant {index} does not rise with frequency")
                capacitance.append(float(np.sqrt(slope)))
        fits[node] = tuple(np.array(column) for column in zip(*rows))
    rows = [read(folder / f"gain_{index}.txt", GAINS) for index in range(INSTANTS)]
    gains = {tuple(name.split("_")): np.array([row[name][0] for row in rows]) for name in GAINS}
    return RingNoise(frequencies=frequencies, fits=fits, misfit=misfit, capacitance=float(np.mean(capacitance)),
                     gains=gains)


# Bias and pump noise run

def bias_noise_deck(band, vctrl, volts, point, folder):
    """The noise of the bias generator's vbn and vbp and of their difference, and the pump's with both switches on.

    The bias generator drives a ring held at one instant as its load. The pump at code k drives vctrl
    held by a source.
    """
    runs = []
    for name, output in (("vbn", "v(vbn)"), ("vbp", "v(vbp)"), ("difference", "v(vbn,vbp)"), ("pump", "v(icp)")):
        runs += [f"noise {output} Vvctrl {SWEEP}", "setplot previous", f"wrdata {folder}/noise_{name}.txt onoise_spectrum"]
    control = "\n".join(runs)
    return f"""Irota bias and pump noise, k = {K}, m = {M}
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias", "tap_mux", "pump", "ring")}
{decks.supply()}
* bias generator loaded by a held ring
Vvctrl vctrl 0 dc {vctrl:.6f} ac 1
{decks.code("band", ["band0", "band1", "band2"], band, volts)}Xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
Cvpre vpre 0 1p
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
{held("ring", point)}
* pump with both switches on, into vctrl held by a source
Vup up 0 {volts}
Vupb upb 0 0
Vdn dn 0 {volts}
Vdnb dnb 0 0
{blocks.code_sources(K, volts)}
Xpump up upb dn dnb k0 k1 k2 k3 k4 pumpout vdd 0 pump
Vhcp pumpout 0 dc {vctrl:.6f}
Hicp icp 0 Vhcp 1

.control
option rshunt={blocks.RSHUNT:g}
set wr_singlescale
set wr_vecnames
{control}
ac lin 1 {SENSITIVITY_AT:g} {SENSITIVITY_AT:g}
let vbn_gain = real(v(vbn))
let vbp_gain = real(v(vbp))
wrdata {folder}/bias_gain.txt vbn_gain vbp_gain
.endc
"""


# Reset pulse run

def pfd_deck(vctrl, volts, folder):
    """PFD and pump at code k with reference and feedback edges together, to time the reset pulse."""
    period = K / REFERENCE
    stop = 2e-9 + (PFD_COMPARISONS - 0.5) * period
    return f"""Irota PFD reset pulse, k = {K}
{ngspice.header()}{ngspice.netlist("pfd", "pump")}
.option method=trap klu

{blocks.DRIVE}
* supplies, code, enable and edges
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{blocks.code_sources(K, volts)}
Ven en 0 {{vdd}}
Vref refsrc 0 PULSE({{vdd}} 0 2n {PFD_EDGE:.4g} {PFD_EDGE:.4g} {period / 2 - PFD_EDGE:.6g} {period:.6g})
Xdref refsrc ref vdd vss drive
Xdfb refsrc fb vdd vss drive

* detector and pump into vctrl held at the lock point
Xpfd ref fb en up upb dn dnb vdd vss pfd
Xpump up upb dn dnb k0 k1 k2 k3 k4 vctrl vdd vss pump
Vcontrol vctrl 0 {vctrl:.6f}

.control
option rshunt={blocks.RSHUNT:g}
tran 10p {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata {folder}/pfd.txt v(ref) v(up) v(dn)
.endc
""", period


def reset_pulse(vctrl, volts, folder):
    """Mean time the up and down switches stay on in the last comparison with no phase error."""
    deck, period = pfd_deck(vctrl, volts, folder)
    (folder / "pfd.txt").unlink(missing_ok=True)
    ngspice.run(deck, folder, "pfd")
    data = read(folder / "pfd.txt", ["v(ref)", "v(up)", "v(dn)"])
    half = volts / 2
    references = measure.crossings(data.time, data["v(ref)"], half)
    if len(references) < PFD_COMPARISONS:
        raise measure.MeasureError(f"found {len(references)} reference edges, need {PFD_COMPARISONS}")
    window = (references[-1] - period / 4, min(references[-1] + period / 4, data.time[-1]))
    widths = [loopstart.high_time(data.time, data[vector], half, *window) for vector in ("v(up)", "v(dn)")]
    if min(widths) <= 0:
        raise measure.MeasureError("a switch did not turn on at the last comparison")
    return float(np.mean(widths)), period


# Estimate

def tuning(sensitivity, gains, bias_gains):
    """Ring gain from vctrl (Hz/V) and its parts from vbn and vbp, for sensitivities (rad/C) of p0 and n0 at the instants."""
    parts = {net: sum(jitter.tuning_sensitivity(sensitivity[node], gains[node, net], 1.0, CELLS) for node in ("p0", "n0"))
             for net in ("vbn", "vbp")}
    return sum(parts[net] * bias_gains[net] for net in parts), parts


def main():
    where = ngspice.corner()
    volts = float(where["vdd"])
    folder = ngspice.workdir("jitter")
    target = REFERENCE * 8 * M / K
    timer = Timer()
    print(f"jitter bench at {where['name']}: k = {K}, m = {M}, ring at {target / 1e6:.1f} MHz", flush=True)
    print("The random jitter here is an estimate from .noise and the ring's impulse sensitivity, since ngspice's "
          "devices are silent in transient.", flush=True)

    # Find the band and vctrl of the ring at its target
    timer.start()
    band, vctrl, slope, _ = decks.find_lock(K, M, volts, folder)
    print(f"band {band}, vctrl {vctrl:.4f} V, tuning slope {slope / 1e6:.1f} MHz/V", flush=True)
    timer.stop("lock search")

    # Kick the free-running ring
    timer.start()
    kicks, plan = kick_run(band, vctrl, volts, 1 / target, folder)
    timer.stop("kick run")
    fit = kicks.fit
    ring_hz = 1 / fit.period

    # The lock search times the ring at 50 ps steps, which read it about 0.4% slow, so the kicked ring
    # is the carrier and is only held within 1% of the target
    if abs(ring_hz / target - 1) > 0.01:
        raise measure.MeasureError(f"the kicked ring ran at {ring_hz / 1e6:.3f} MHz, more than 1% from "
                                   f"{target / 1e6:.3f} MHz")
    print(f"kick fit: {fit.edges} edges, ring at {ring_hz / 1e6:.3f} MHz, misfit {fit.residual * 1e15:.0f} fs rms, "
          f"largest shift {np.max(np.abs(fit.shifts)) * 1e3:.2f} mrad", flush=True)

    # Noise of the held ring at the instants
    timer.start()
    noise = ring_noise(kicks.points, kicks.bias, folder)
    timer.stop("ring noise run")
    swing_charge = noise.capacitance * kicks.swing
    print(f"node p0: {noise.capacitance * 1e15:.1f} fF, swing {kicks.swing:.3f} V, q_max {swing_charge * 1e15:.1f} fC",
          flush=True)

    # Noise of the bias generator and of the pump
    timer.start()
    names = ["noise_vbn.txt", "noise_vbp.txt", "noise_difference.txt", "noise_pump.txt", "bias_gain.txt"]
    for name in names:
        (folder / name).unlink(missing_ok=True)
    ngspice.run(bias_noise_deck(band, vctrl, volts, kicks.points[0], folder), folder, "bias_noise")
    bias_density = {name: spectrum(folder / f"noise_{name}.txt", noise.frequencies)[1][0]
                    for name in ("vbn", "vbp", "difference", "pump")}
    found = read(folder / "bias_gain.txt", ["vbn_gain", "vbp_gain"])
    bias_gains = {"vbn": float(found["vbn_gain"][0]), "vbp": float(found["vbp_gain"][0])}
    timer.stop("bias and pump noise run")

    # The pump's on time in lock
    timer.start()
    on_time, comparison = reset_pulse(vctrl, volts, folder)
    duty = on_time / comparison
    timer.stop("reset pulse run")

    # Loop model at this corner in the lock band. The dividers' delays do not enter the linearised
    # loop gain, so their deck is left out.
    timer.start()
    parameters = model.Parameters.from_dict(blocks.measure(folder / "blocks", where["name"], bands=[band],
                                                           delays=(0.0, 0.0)))
    timer.stop("loop model")
    model_vctrl = parameters.ring.solve(band, target)
    if model_vctrl is None:
        raise model.ParameterError(f"the ring table of band {band} does not reach {target / 1e6:.1f} MHz")
    highpass, lowpass = jitter.closed_loop(model.loop_gain(parameters, K, band, model_vctrl, OFFSETS))
    loop_margins = model.margins(parameters, K, band, model_vctrl)
    kvco = parameters.ring.gain(band, model_vctrl)
    pump_gain = parameters.pump.gain(K, model_vctrl)

    # Sensitivity of p0 (rad/C) from the singles, the doubles and n0's kicks half a cycle on
    charges = np.array([charge for _, _, charge in plan])
    singles = np.array([node == "p0" and abs(charge) == CHARGE for _, node, charge in plan])
    doubles = np.array([node == "p0" and abs(charge) == 2 * CHARGE for _, node, charge in plan])
    partners = np.array([node == "n0" for _, node, _ in plan])
    phases = np.where(partners, fit.phases + np.pi, fit.phases)
    common = jitter.common_shift(phases, fit.shifts, charges)
    sensitivity = (fit.shifts - common) / charges
    print(f"shift common to every kick: {common * 1e3:.3f} mrad, taken out", flush=True)
    instants = 2 * np.pi * np.arange(INSTANTS) / INSTANTS
    at = {"p0": jitter.periodic(phases, sensitivity, instants),
          "n0": jitter.periodic(phases, sensitivity, instants + np.pi)}

    # Checks of the kicks, and the ring's tuning gain through the sensitivity against the ring table's
    expected = jitter.periodic(phases[singles], sensitivity[singles], phases[doubles])
    linearity = float(np.sum(sensitivity[doubles] * expected) / np.sum(expected ** 2))
    expected = jitter.periodic(phases[singles], sensitivity[singles], phases[partners])
    symmetry = float(np.sqrt(np.mean((sensitivity[partners] - expected) ** 2)) / np.max(np.abs(sensitivity[singles])))
    gamma_rms, gamma_dc = jitter.rms_and_dc(phases, jitter.isf(fit.shifts - common, charges, swing_charge))
    found_gain, parts = tuning(at, noise.gains, bias_gains)
    ratio = found_gain / kvco
    print(f"ring gain through the sensitivity {found_gain / 1e6:.1f} MHz/V against {kvco / 1e6:.1f} MHz/V from the "
          f"ring table; {parts['vbn'] / 1e9:.3f} GHz/V from vbn, {parts['vbp'] / 1e9:.3f} GHz/V from vbp", flush=True)

    # Free-running ring: eight cells, each with a p and an n node
    ring_white = np.zeros_like(OFFSETS)
    ring_flicker = np.zeros_like(OFFSETS)
    for node in ("p0", "n0"):
        white, flicker = jitter.node_phase_noise(OFFSETS, at[node] * swing_charge, *noise.fits[node], swing_charge,
                                                 CELLS)
        ring_white += white
        ring_flicker += flicker
    ring_free = ring_white + ring_flicker

    # Bias generator through the ring's gains from vbn and vbp, with their correlation. Both gains are
    # scaled together so that they give the ring table's tuning gain.
    correlated = (bias_density["vbn"] + bias_density["vbp"] - bias_density["difference"]) / 2
    frequency_noise = (parts["vbn"] ** 2 * bias_density["vbn"] + parts["vbp"] ** 2 * bias_density["vbp"]
                       + 2 * parts["vbn"] * parts["vbp"] * correlated) / ratio ** 2
    if np.any(frequency_noise <= 0):
        raise measure.MeasureError("the bias generator's frequency noise is not positive at every frequency")
    logs = np.log(noise.frequencies)
    near = int(np.argmin(np.abs(noise.frequencies - 1e6)))
    print(f"bias generator at {noise.frequencies[near] / 1e6:.2f} MHz: "
          f"{np.sqrt(bias_density['vbn'][near]) * 1e9:.0f} nV/rtHz on vbn, "
          f"{np.sqrt(bias_density['vbp'][near]) * 1e9:.0f} nV/rtHz on vbp, "
          f"{np.sqrt(frequency_noise[near]):.0f} Hz/rtHz of ring frequency", flush=True)
    bias_free = jitter.frequency_phase_noise(OFFSETS, np.exp(np.interp(np.log(OFFSETS), logs, np.log(frequency_noise))))

    # Filter resistor through the bias lag and the ring's gain, and the pump
    lag = np.abs(1 / (1 + 1j * OFFSETS / parameters.bias_poles[band])) ** 2
    resistor = jitter.filter_resistor_density(OFFSETS, parameters.filter.r, parameters.filter.c1,
                                              parameters.filter.c2, where["temp"])
    filter_free = jitter.frequency_phase_noise(OFFSETS, kvco ** 2 * resistor * lag)
    chosen = (noise.frequencies >= FIT_BAND[0]) & (noise.frequencies <= FIT_BAND[1])
    pump_white, pump_flicker, pump_exponent, _ = jitter.white_and_flicker(noise.frequencies[chosen],
                                                                          bias_density["pump"][chosen])
    pump = jitter.pump_phase_noise(jitter.gated_density(OFFSETS, pump_white, pump_flicker, pump_exponent, duty),
                                   pump_gain, comparison, ring_hz, lowpass)

    # Shape by the loop and integrate
    shaped = np.abs(highpass) ** 2
    sources = {"ring": ring_free * shaped, "bias": bias_free * shaped, "filter": filter_free * shaped, "pump": pump}
    total = sum(sources.values())
    shares = {name: jitter.integrated_jitter(OFFSETS, level, ring_hz, LOW, HIGH) for name, level in sources.items()}
    rj = jitter.integrated_jitter(OFFSETS, total, ring_hz, LOW, HIGH)
    at_1mhz = int(np.argmin(np.abs(OFFSETS - 1e6)))
    at_10khz = int(np.argmin(np.abs(OFFSETS - 1e4)))

    # Curves for the plot
    columns = {"ring_free_dbc": ring_free, "bias_free_dbc": bias_free, "ring_dbc": sources["ring"],
               "bias_dbc": sources["bias"], "filter_dbc": sources["filter"], "pump_dbc": pump, "total_dbc": total}
    rows = [f"# corner = {where['name']}", f"# ring_hz = {ring_hz:.6g}", f"# rj_ps = {rj * 1e12:.3f}",
            "offset_hz," + ",".join(columns)]
    rows += [f"{offset_hz:.6g}," + ",".join(f"{jitter.dbc(values[index]):.3f}" for values in columns.values())
             for index, offset_hz in enumerate(OFFSETS)]
    (folder / "phase_noise.csv").write_text("\n".join(rows) + "\n")
    print(f"phase noise by source written to {folder / 'phase_noise.csv'}", flush=True)
    print(f"loop: crossover {loop_margins.crossover / 1e6:.3f} MHz, phase margin {loop_margins.phase_margin:.1f} "
          f"degrees, pump gain {pump_gain * 1e6:.2f} uA, ring gain {kvco / 1e6:.1f} MHz/V, pump on "
          f"{on_time * 1e12:.0f} ps a comparison", flush=True)

    # Refuse an estimate whose kicks fail their own checks
    for name, value, low, high in (("kick_linearity", linearity, 0.85, 1.15), ("isf_symmetry", symmetry, 0, 0.15),
                                   ("kvco_ratio", ratio, 0.8, 1.25), ("noise_fit_misfit", noise.misfit, 0, 0.1)):
        if not low <= value <= high:
            raise measure.MeasureError(f"{name} is {value:.4f}, outside {low} to {high}, so the estimate is void")

    print("jitter_estimate = 1")
    print(f"rj_ps = {rj * 1e12:.3f}")
    for name, value in shares.items():
        print(f"rj_{name}_ps = {value * 1e12:.3f}")
    print(f"ring_pn_1mhz_dbc = {jitter.dbc(ring_free[at_1mhz]):.1f}")
    print(f"bias_pn_1mhz_dbc = {jitter.dbc(bias_free[at_1mhz]):.1f}")
    print(f"ring_flicker_share_10khz = {ring_flicker[at_10khz] / ring_free[at_10khz]:.4f}")
    print(f"isf_rms = {gamma_rms:.4f}")
    print(f"isf_dc = {gamma_dc:.4f}")
    print(f"isf_symmetry = {symmetry:.4f}")
    print(f"kick_linearity = {linearity:.4f}")
    print(f"kicks = {len(plan)}")
    print(f"kick_common_mrad = {common * 1e3:.3f}")
    print(f"ring_mhz = {ring_hz / 1e6:.3f}")
    print(f"q_max_fc = {swing_charge * 1e15:.2f}")
    print(f"kvco_ratio = {ratio:.4f}")
    print(f"noise_fit_misfit = {noise.misfit:.4f}")
    print(f"pump_on_ps = {on_time * 1e12:.1f}")
    print(f"ngspice_cpu_s = {sum(part[2] for part in timer.parts):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError, model.ParameterError) as error:
        print(f"jitter: {error}", file=sys.stderr)
        sys.exit(1)
