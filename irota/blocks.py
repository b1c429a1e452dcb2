"""Block measurements for the loop model"""

import argparse
import json
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

from . import decks, extraction, loopstart, ngspice, waveform
from .measure import MeasureError, _edges, _signals, crossings, differential_crossings

REFERENCE = 312.5e6
BANDS = tuple(range(8))


def simulate(deck, folder, name, files=(), what=""):
    """Run a deck with its output files cleared first, and print its wall and CPU time."""
    for file in files:
        (Path(folder) / file).unlink(missing_ok=True)
    started, used = clock.monotonic(), _children()
    log = ngspice.run(deck, folder, name)
    print(f"{name}: {what + ', ' if what else ''}{clock.monotonic() - started:.1f} s wall, "
          f"{_children() - used:.1f} s CPU", flush=True)
    return log


def _children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def read(path, names):
    """A wrdata file's vectors, with a missing or garbled file raised as a failed measurement."""
    try:
        return waveform.read_wrdata(path, names)
    except waveform.WaveformError as error:
        raise MeasureError(str(error)) from None


# Ring table
RING_POINTS = (0.25, 0.55, 0.85, 1.15, 1.45)
RING_STEPS = 100

# Measure two whole cycles after one period. At tt this read all 40 points within 0.073% of runs of
# 12 periods measured over their last 6, and after 1.5 periods within 0.06% at 13% more cost (one cycle
# after 1.5 periods left two points 0.18% off, and a start with one cell held apart left them 0.2 to
# 0.9% off, see running_start). The run ends a quarter period after the last crossing needed, since
# the running start puts the measured cell's first crossing a sixteenth of a period in.
RING_SETTLE = 1.0
RING_CYCLES = 2
RING_PERIODS = 3.25
RING_VECTORS = ["v(xring.p1)", "v(xring.n1)"]

# Ring frequency in MHz at tt over RING_POINTS, each band a row, used only to size the runs
RING_GUESS = ((210, 250, 289, 326, 356), (265, 312, 357, 400, 432), (328, 382, 433, 479, 514),
              (396, 456, 510, 559, 600), (469, 534, 593, 647, 691), (544, 615, 679, 736, 783),
              (617, 693, 760, 823, 872), (682, 762, 833, 895, 944))

# Cell outputs at one instant of a settled run (band 3, 0.85 V, tt), in V below vdd
RUNNING = {"p0": 0.3952, "n0": 0.3952, "p1": 0.6834, "n1": 0.0009, "p2": 0.8398, "n2": -0.0043,
           "p3": 0.8357, "n3": 0.0031, "p4": 0.8252, "n4": 0.0049, "p5": 0.8005, "n5": 0.0073,
           "p6": 0.7435, "n6": 0.0261, "p7": 0.6325, "n7": 0.1462}

# Shunt every node to ground through 10 Gohm, because without it each operating point of the ring needed
# dynamic gmin stepping (about 2,300 iterations, 3.4 s a point at tt) and with it converges directly in
# about 200 (the dividers' in 75 instead of 5,800). The shunts moved the ring's frequency by under
# 0.005% at tt, and they leak under 0.2 nA from a dynamic node.
RSHUNT = 1e10


def ring_guess(band, vctrl):
    """The ring's frequency at tt in Hz, interpolated over vctrl."""
    return 1e6 * float(np.interp(vctrl, RING_POINTS, RING_GUESS[band]))


def running_start(volts):
    """A ring start with every cell output held where a settled run has it at one instant.

    A start with one cell held apart leaves the ring's period wobbling by up to 0.9% for more than ten
    periods, as the cells' unequal phases even out. Held in its running shape, the ring settles within
    about a period.
    """
    return ".ic " + " ".join(f"v(xring.{node})={volts - below:.4f}" for node, below in RUNNING.items()) + "\n"


def ring_deck(folder, volts, points, steps=RING_STEPS, periods=RING_PERIODS, first=1.3, name="ring"):
    """Ring and bias with a divider input on ck0, one transient for each (band, vctrl) in points.

    Each run's step and length come from the tt guess scaled by what the run before it measured, so
    every run holds steps to a period and periods in all at any corner. The first run, with nothing
    measured yet, is first times longer and finer.
    """
    lines = [f"option rshunt={RSHUNT:g}", "op", "let vpre_volts = v(vpre)", "print vpre_volts", "set scale = 1"]
    for index, (band, vctrl) in enumerate(points):
        margin = first if index == 0 else 1
        hertz = ring_guess(band, vctrl)
        path = Path(folder) / f"{name}{index}.txt"
        lines += [f"alter Vband{bit} dc={volts * (band >> bit & 1)}" for bit in range(3)]
        lines += [f"alter Vvctrl dc={vctrl}",
                  f"let scratch = 1 / ({hertz:.6g} * $scale * {steps * margin:g})",
                  'set step = "$&scratch"',
                  f"let scratch = {periods * margin:g} / ({hertz:.6g} * $scale)",
                  'set stop = "$&scratch"',
                  f"let scratch = {RING_SETTLE:g} / ({hertz:.6g} * $scale)",
                  'set settle = "$&scratch"',
                  "tran $step $stop",
                  f"wrdata {path} {' '.join(RING_VECTORS)}",

                  # Scale the next guess by this run's first cycle after settling
                  "let edge_a = -1",
                  "let edge_b = -1",
                  "meas tran edge_a when v(xring.p1)=v(xring.n1) rise=1 td=$settle",
                  "meas tran edge_b when v(xring.p1)=v(xring.n1) rise=2 td=$settle",
                  "if edge_a > 0",
                  "if edge_b > edge_a",
                  f"let scratch = 1 / ((edge_b - edge_a) * {hertz:.6g})",
                  'set scale = "$&scratch"',
                  "end",
                  "end",
                  f"echo ring point {index}, band {band}, vctrl {vctrl} V done"]
    control = "set wr_singlescale\nset wr_vecnames\n" + "\n".join(lines)

    # The divider's input is stood in for by a mux input, as in the ring bench. Against the feedback
    # divider itself it moved no point by more than 0.002% at tt, and the divider's edges cost a
    # quarter of the run.
    return f"""Irota ring table
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias", "tap_mux", "ring")}
.option method=trap klu
{decks.supply()}
Vvctrl vctrl_src 0 dc 0.85
Rvctrl vctrl_src vctrl 100
Cvctrl vctrl 0 2.5p
{decks.code("band", ["band0", "band1", "band2"], 0, volts)}
Xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
Cvpre vpre 0 1p
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
Xdivider ck0 0 0 0 0 divider vdd 0 tap_mux
{running_start(volts)}.control
{control}
.endc
.end
"""


def ring_frequency(time, plus, minus, settle=RING_SETTLE, cycles=RING_CYCLES):
    """Frequency of plus - minus over the last whole cycles of a run, which must begin settle periods in.

    The cycles run between zero crossings of either direction, two crossings a cycle, so the run needs
    to be only half a period longer than settle and cycles.
    """
    edges = differential_crossings(time, plus, minus, "both")
    if len(edges) < 2 * cycles + 1:
        raise MeasureError(f"found {len(edges)} zero crossings, need {2 * cycles + 1} for {cycles} cycles")
    first, last = edges[-2 * cycles - 1], edges[-1]
    period = (last - first) / cycles
    if first - time[0] < settle * period:
        raise MeasureError(f"the last {cycles} cycles begin {(first - time[0]) / period:.2f} periods "
                           f"into the run, not {settle}")
    return float(1 / period)


def snake(bands, points):
    """(band, vctrl) in run order: every other band runs its points downwards.

    Each run then follows one that differs in vctrl alone, or in band alone at the same vctrl, so the
    scale it takes from the run before holds at any corner.
    """
    return [(band, vctrl) for index, band in enumerate(bands)
            for vctrl in (points if index % 2 == 0 else points[::-1])]


# A run too short for its settle and cycles is run again, this many times longer, in a second deck
RING_RETRY = 3.0


def ring_table(folder, volts, bands=BANDS, points=RING_POINTS, name="ring_table"):
    """vpre in V and the ring's frequency in Hz, as one list over points for each band.

    The guess that sizes the first run comes from tt, and at a crossing of the specification's ranges
    the ring can run a third slower, so a point whose run held too few periods runs again.
    """
    pairs = snake(list(bands), list(points))
    files = [f"ring{index}.txt" for index in range(len(pairs))]
    log = simulate(ring_deck(folder, volts, pairs), folder, name, files, f"{len(pairs)} points")
    found = ngspice.values(log)
    if "vpre_volts" not in found:
        raise MeasureError(f"the ring table printed no vpre; see {Path(folder) / name}.log")
    hertz, short = {}, []
    for pair, file in zip(pairs, files):
        data = read(Path(folder) / file, RING_VECTORS)
        try:
            hertz[pair] = ring_frequency(data.time, data[RING_VECTORS[0]], data[RING_VECTORS[1]])
        except MeasureError as error:
            print(f"{name}: band {pair[0]} at {pair[1]} V runs again, {error}", flush=True)
            short.append(pair)

    # Run each short one again, longer, in a deck of its own
    for index, pair in enumerate(short):
        retry = f"retry{index}_"
        simulate(ring_deck(folder, volts, [pair], first=RING_RETRY, name=retry), folder, f"{name}_{retry}0",
                 [f"{retry}0.txt"], f"band {pair[0]} at {pair[1]} V again")
        data = read(Path(folder) / f"{retry}0.txt", RING_VECTORS)
        hertz[pair] = ring_frequency(data.time, data[RING_VECTORS[0]], data[RING_VECTORS[1]])
    return found["vpre_volts"], [[hertz[band, vctrl] for vctrl in points] for band in bands]


# Pump current sweep
PUMP_CODE = 20
PUMP_POINTS = (0.25, 0.35, 0.5, 0.65, 0.85, 1.0, 1.2, 1.35, 1.45)

DRIVE = """* drive inverter
.subckt drive in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""


def bits(k, high):
    """Source values of the code bits k0 to k4."""
    return [high * ((k >> bit) & 1) for bit in range(5)]


def code_sources(k, high):
    return "\n".join(f"Vk{bit} k{bit} 0 {value}" for bit, value in enumerate(bits(k, high)))


def pump_sweep_deck(volts, code=PUMP_CODE, points=PUMP_POINTS, dump=False):
    """Static up or down with vctrl held by a source, one operating point for each point.

    The log holds one line 'i(vcontrol) = ...' for each point, up first, then down. With dump, a third
    pass with both off prints the dump node's offset from vctrl.
    """
    def block(up, down, probe="i(vcontrol)"):
        lines = [f"alter vup dc={volts * up}", f"alter vupb dc={volts * (1 - up)}",
                 f"alter vdn dc={volts * down}", f"alter vdnb dc={volts * (1 - down)}"]
        for point in points:
            lines += [f"alter vcontrol dc={point}", "op", f"echo sweep up={up} down={down} vctrl={point}", f"print {probe}"]
        return "\n".join(lines)

    passes = [block(1, 0), block(0, 1)] + ([block(0, 0, "v(xpump.dump)-v(vctrl)")] if dump else [])
    newline = "\n"
    return f"""* Pump currents over vctrl
{ngspice.header()}{ngspice.netlist('pump')}
Vdd vdd 0 {volts}
Vss vss 0 0
Vup up 0 0
Vupb upb 0 0
Vdn dn 0 0
Vdnb dnb 0 0
{code_sources(code, volts)}
Vcontrol vctrl 0 0.85
Xpump up upb dn dnb k0 k1 k2 k3 k4 vctrl vdd vss pump

.control
{newline.join(passes)}
.endc
"""


def sweep_currents(log, count):
    """Up and down currents (A, each positive when the pump works) from a sweep log of count points."""
    currents = []
    for line in log.splitlines():
        if line.startswith("i(vcontrol)"):
            try:
                currents.append(float(line.split("=")[1]))
            except (IndexError, ValueError):
                raise MeasureError(f"unreadable sweep line {line!r}") from None
    if len(currents) != 2 * count:
        raise MeasureError(f"expected {2 * count} sweep currents, got {len(currents)}")

    # Up pushes current into vctrl's source, down pulls it out
    up, down = currents[:count], [-current for current in currents[count:]]
    wrong = [value for value in up + down if not value > 0]
    if wrong:
        raise MeasureError(f"a pump current has the wrong sign or is zero: {wrong[0]:.6g} A")
    return up, down


def pump_sweep(folder, volts, code=PUMP_CODE, points=PUMP_POINTS, name="pump_sweep"):
    """Up and down current per unit of code (A) at each vctrl of points."""
    log = simulate(pump_sweep_deck(volts, code, points), folder, name, what=f"{2 * len(points)} operating points")
    up, down = sweep_currents(log, len(points))
    return [value / code for value in up], [value / code for value in down]


# Net charge a comparison against phase error
CHARGE_CODE = 8
CHARGE_VCTRL = 0.85
CHARGE_LAGS = (-2e-9, -1e-9, -0.5e-9, -0.2e-9, -0.15e-9, -0.1e-9, -75e-12, -50e-12, -25e-12, 0.0, 25e-12, 50e-12, 0.1e-9,
               0.2e-9, 0.5e-9, 1e-9, 2e-9)
CHARGE_PLAIN = 2
CHARGE_START = 2e-9
CHARGE_EDGE = 100e-12

# Let the truncation error set the step around the edges, with a tight trtol, and allow long steps
# between them. Against a fixed 10 ps step this read every charge within 0.025 fC and every lag within
# 0.4 ps at tt in a fifth of the time, where a fixed 50 ps step was 0.5 fC off at zero lag.
CHARGE_STEP = 400e-12
CHARGE_TRTOL = 0.3
CHARGE_VECTORS = ["v(ref)", "v(fb)", "i(vmeter)"]


def charge_lags(lags=CHARGE_LAGS, plain=CHARGE_PLAIN):
    """Set lag of every comparison: plain ones at zero, then each lag twice."""
    return [0.0] * plain + [lag for lag in lags for _ in range(2)]


def charge_deck(folder, volts, lags=CHARGE_LAGS, code=CHARGE_CODE):
    """PFD and pump with driven ref and fb edges, the fb edge moved by the set lag of each comparison."""
    period = code / REFERENCE
    sequence = charge_lags(lags)
    corners = [f"0 {volts}"]
    for number, lag in enumerate(sequence):
        fall = CHARGE_START + number * period + lag
        corners += [f"{fall:.6g} {volts}", f"{fall + CHARGE_EDGE:.6g} 0",
                    f"{fall + period / 2:.6g} 0", f"{fall + period / 2 + CHARGE_EDGE:.6g} {volts}"]
    stop = CHARGE_START + (len(sequence) - 0.25) * period
    wave = "\n".join("+ " + " ".join(corners[i:i + 4]) for i in range(0, len(corners), 4))
    return f"""Irota net charge a comparison against phase error, code {code}
{ngspice.header()}{ngspice.netlist("pfd", "pump")}
.option method=trap klu

{DRIVE}
* supplies, code and enable
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{code_sources(code, volts)}
Ven ensource 0 {{vdd}}
Ren ensource en 1k

* reference edges, and feedback edges at the set lag of each comparison
Vref refsrc 0 PULSE({{vdd}} 0 {CHARGE_START:.6g} {CHARGE_EDGE:.6g} {CHARGE_EDGE:.6g} {period / 2 - CHARGE_EDGE:.6g} {period:.6g})
Vfb fbsrc 0 PWL(
{wave})
Xdref refsrc ref vdd vss drive
Xdfb fbsrc fb vdd vss drive

* detector and pump, the pump current metered into vctrl held by a source
Xpfd ref fb en up upb dn dnb vdd vss pfd
Xpump up upb dn dnb k0 k1 k2 k3 k4 pumpout vdd vss pump
Vmeter pumpout vctrl 0
Vcontrol vctrl 0 {CHARGE_VCTRL}

.control
option rshunt={RSHUNT:g} trtol={CHARGE_TRTOL:g}
tran {CHARGE_STEP:.4g} {stop:.6g}
set wr_singlescale
set wr_vecnames
wrdata {Path(folder) / "charge.txt"} {" ".join(CHARGE_VECTORS)}
.endc
"""


def comparison_charges(time, current, ref_edges, fb_edges):
    """Phase error and net charge of the comparison at each reference edge.

    A comparison runs from halfway after the reference edge before to halfway to the one after (the
    first and last take the spacing of their neighbour), and it must hold exactly one feedback edge and
    lie inside the run. Its phase error is that feedback edge less the reference edge, positive when
    the feedback lags, and its charge is the current integrated over the comparison.
    """
    time, (current,) = _signals(time, current)
    ref_edges = _edges("ref_edges", ref_edges)
    fb_edges = _edges("fb_edges", fb_edges)
    if len(ref_edges) < 2:
        raise MeasureError(f"found {len(ref_edges)} reference edges, need 2")
    if np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("reference edges repeat")

    # Cut the run halfway between reference edges
    middles = (ref_edges[1:] + ref_edges[:-1]) / 2
    starts = np.concatenate(([2 * ref_edges[0] - middles[0]], middles))
    stops = np.concatenate((middles, [2 * ref_edges[-1] - middles[-1]]))

    lags, charges = [], []
    for reference, start, stop in zip(ref_edges, starts, stops):
        inside = fb_edges[(fb_edges >= start) & (fb_edges < stop)]
        if len(inside) != 1:
            raise MeasureError(f"the comparison at {reference:.6g} s holds {len(inside)} feedback edges, need 1")
        lags.append(float(inside[0] - reference))
        charges.append(float(loopstart.mean_current(time, current, start, stop) * (stop - start)))
    return lags, charges


def charge_summary(lags, charges, least=0.2e-9):
    """Up slope (A) over lags of least or more, down slope over lags of -least or less, charge (C) at zero lag."""
    lags, charges = np.asarray(lags, dtype=float), np.asarray(charges, dtype=float)
    if lags.ndim != 1 or lags.shape != charges.shape:
        raise MeasureError("lags and charges must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(lags)) and np.all(np.isfinite(charges))):
        raise MeasureError("NaN or infinite lag or charge")
    order = np.argsort(lags)
    lags, charges = lags[order], charges[order]
    slopes = []
    for side in (lags >= least, lags <= -least):
        if np.count_nonzero(side) < 2 or np.ptp(lags[side]) == 0:
            raise MeasureError(f"need two distinct lags beyond {least:.3g} s on each side")
        slopes.append(float(np.polyfit(lags[side], charges[side], 1)[0]))
    if not lags[0] <= 0 <= lags[-1]:
        raise MeasureError(f"lags {lags[0]:.3g} to {lags[-1]:.3g} s do not span zero")
    return slopes[0], slopes[1], float(np.interp(0.0, lags, charges))


def charge_curve(folder, volts, lags=CHARGE_LAGS, code=CHARGE_CODE, name="charge"):
    """Measured phase error (s) and net charge into vctrl (C) of the settled comparison at each set lag."""
    simulate(charge_deck(folder, volts, lags, code), folder, name, ["charge.txt"],
             f"{len(charge_lags(lags))} comparisons")
    data = read(Path(folder) / "charge.txt", CHARGE_VECTORS)
    half = volts / 2
    references = crossings(data.time, data["v(ref)"], half, "rise")
    feedbacks = crossings(data.time, data["v(fb)"], half, "rise")
    sequence = charge_lags(lags)
    if len(references) != len(sequence):
        raise MeasureError(f"found {len(references)} reference edges, the deck sets {len(sequence)}")

    # Leave out the first comparison, whose window starts before the run, and keep the second of each pair
    found_lags, found_charges = comparison_charges(data.time, data["i(vmeter)"], references[1:], feedbacks)
    kept = [CHARGE_PLAIN + 2 * index for index in range(len(lags))]
    found_lags = [found_lags[index] for index in kept]
    found_charges = [found_charges[index] for index in kept]
    for set_lag, lag in zip(lags, found_lags):
        if abs(lag - set_lag) > 50e-12:
            raise MeasureError(f"the comparison set to {set_lag * 1e12:.0f} ps lag measured "
                               f"{lag * 1e12:.1f} ps at the PFD")
    up, down, zero = charge_summary(found_lags, found_charges)
    print(f"{name}: up {up * 1e6:.3f} uA, down {down * 1e6:.3f} uA, {zero * 1e15:.3f} fC at zero lag", flush=True)
    return found_lags, found_charges


# Filter impedance
FILTER_VPRE = 0.85
FILTER_SWEEP = (1e3, 1e9, 20)
FILTER_VECTORS = ["z_real", "z_imag"]


def filter_deck(folder, volts):
    """The loop filter alone, preset off, driven by a 1 A AC current into vctrl, so v(vctrl) is its impedance."""
    low, high, per_decade = FILTER_SWEEP
    return f"""Irota loop filter impedance
{ngspice.header()}{ngspice.netlist("filter")}
{decks.supply()}{decks.code("preset", ["preset"], 0, volts)}Vpre vpre_src 0 {FILTER_VPRE}
Rpre vpre_src vpre 2k
Xfilter vctrl preset vpre vdd 0 filter
Idrive 0 vctrl dc 0 ac 1

.control
ac dec {per_decade} {low:g} {high:g}
let z_real = real(v(vctrl))
let z_imag = imag(v(vctrl))
set wr_singlescale
set wr_vecnames
wrdata {Path(folder) / "filter.txt"} {" ".join(FILTER_VECTORS)}
.endc
"""


def _response(frequency, response, least):
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or response.shape != frequency.shape:
        raise MeasureError("frequency and response must be one-dimensional and of equal length")
    if len(frequency) < least:
        raise MeasureError(f"need at least {least} frequencies, got {len(frequency)}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))):
        raise MeasureError("NaN or infinite frequency or response")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    if np.any(response == 0):
        raise MeasureError("the response is zero at some frequency")
    return frequency, response


def filter_admittance(frequency, r, c1, c2):
    """Y(s) = s*C2 + s*C1/(1 + s*R*C1)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequency, impedance, tolerance=0.02):
    """R, C1 and C2 of the filter whose impedance fits the one given, by least squares on 1/Z.

    The start comes from the asymptotes (C1 + C2 at the lowest frequency, C2 and 1/R at the highest),
    and Gauss-Newton steps on the logarithms of the values refine it against the relative error of the
    admittance. A fit off by more than tolerance at any frequency, or whose zero and pole do not lie
    inside the sweep, is refused.
    """
    frequency, impedance = _response(frequency, impedance, 6)
    admittance = 1 / impedance
    omega = 2 * np.pi * frequency

    # Start from the asymptotes
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    conductance = admittance[-1].real
    if not (total > c2 > 0 and conductance > 0):
        raise MeasureError("the response has no capacitive low end, no smaller capacitive high end or no "
                           "resistive high end")
    values = np.log([1 / conductance, total - c2, c2])

    # Refine on the relative error
    def error(logs):
        return filter_admittance(frequency, *np.exp(logs)) / admittance - 1

    for _ in range(100):
        residual = error(values)
        jacobian = np.empty((len(frequency), 3), dtype=complex)
        for column in range(3):
            shifted = values.copy()
            shifted[column] += 1e-6
            jacobian[:, column] = (error(shifted) - residual) / 1e-6
        stacked = np.vstack([jacobian.real, jacobian.imag])
        step = np.linalg.lstsq(stacked, -np.concatenate([residual.real, residual.imag]), rcond=None)[0]
        values += np.clip(step, -1, 1)
        if np.max(np.abs(step)) < 1e-10:
            break
    r, c1, c2 = (float(value) for value in np.exp(values))

    worst = float(np.max(np.abs(error(values))))
    if not worst <= tolerance:
        raise MeasureError(f"the fitted filter is off by {worst * 100:.2f}% at some frequency, "
                           f"more than {tolerance * 100:g}%")
    zero = 1 / (2 * np.pi * r * c1)
    pole = zero * (c1 + c2) / c2
    if not frequency[0] < zero < pole < frequency[-1]:
        raise MeasureError(f"the fitted zero ({zero:.3g} Hz) and pole ({pole:.3g} Hz) do not lie inside "
                           f"the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz)")
    return r, c1, c2


def filter_values(folder, volts, name="filter_ac"):
    """R (ohm), C1 and C2 (F) fitted to the filter's simulated impedance."""
    simulate(filter_deck(folder, volts), folder, name, ["filter.txt"], "AC sweep")
    data = read(Path(folder) / "filter.txt", FILTER_VECTORS)
    return fit_filter(data.time, data["z_real"] + 1j * data["z_imag"])


# Bias lag from vctrl to the tail current
BIAS_VECTORS = ["tail", "bias", "tail_real", "tail_imag"]
LINE_BIAS_WIRE = 20e-15
LOOP_BAND = (0.2e6, 3e6)


def count(subcircuit):
    """Instances of a block in the ring and the line, as their netlists hold them."""
    return sum(sum(1 for line in (ngspice.SPICE / f"{level}.spice").read_text().splitlines()
                   if line.split() and line.split()[0][0] in "Xx" and line.split()[-1] == subcircuit)
               for level in ("ring", "line"))


def bias_deck(folder, bands):
    """Bias with every cell and converter of the ring and the line as its load, one AC sweep for each band.

    Each band's file holds the tail current's and vbp's gains from vctrl as magnitudes, then the tail
    current's gain as real and imaginary parts.
    """
    # Every cell and converter of the ring and the line loads the bias. The line's tails are tied to vbn
    # directly here, which is the heavier load, since in the line they sit behind the segment gates.
    cells = "\n".join(f"xcell{i} vdd held out{i}p out{i}n vbn vbp vdd 0 delay_cell"
                      for i in range(1, count("delay_cell")))
    converters = "\n".join(f"xconv{i} vdd held conv{i} vbc vdd 0 converter" for i in range(count("converter")))
    # The bias nets' wires: the drawn ring's from its extraction, and the line's estimate from its level
    ring_wires = extraction.bias_wires(extraction.bench_netlist())
    wires = "\n".join(f"cwire{net} {net} 0 {(ring_wires[net] + LINE_BIAS_WIRE) * 1e15:.3f}f" for net in ring_wires)
    logic_high = ngspice.corner()["vdd"]
    runs = "".join(f"""
alter vband0 dc={logic_high * (band & 1)}
alter vband1 dc={logic_high * ((band >> 1) & 1)}
alter vband2 dc={logic_high * ((band >> 2) & 1)}
ac dec 40 10k 1g
let tail = mag(i(vprobe) / v(vctrl))
let bias = mag(v(vbp) / v(vctrl))
let tail_real = real(i(vprobe) / v(vctrl))
let tail_imag = imag(i(vprobe) / v(vctrl))
wrdata {folder}/band{band}.txt {" ".join(BIAS_VECTORS)}
echo band {band} done
""" for band in bands)
    return f"""* Bias bandwidth from vctrl to the tail current
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias")}
vsupply vdd 0 {{vdd}}
vcontrol vsource 0 dc 0.85 ac 1
rcontrol vsource vctrl 1k
vband0 bandsource0 0 dc 0
vband1 bandsource1 0 dc 0
vband2 bandsource2 0 dc 0
rband0 bandsource0 band0 1k
rband1 bandsource1 band1 1k
rband2 bandsource2 band2 1k
xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias

* hold the ring and line cells switched and probe one through its supply
vheld held 0 dc 0.95
vprobe vdd probed dc 0
xcell0 vdd held out0p out0n vbn vbp probed 0 delay_cell
{cells}
{converters}
{wires}

.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
"""


def fit_pole(frequency, response, band=LOOP_BAND):
    """The one pole whose phase lag best matches the response's over band (Hz), by least squares.

    The response's sign is taken from its lowest frequency, where its phase must be within 10 degrees
    of zero or 180, and its phase lag inside band must lie between 0 and 90 degrees.
    """
    frequency, response = _response(frequency, response, 3)
    if not frequency[0] < band[0] < band[1] <= frequency[-1]:
        raise MeasureError(f"the sweep ({frequency[0]:.3g} to {frequency[-1]:.3g} Hz) does not reach from "
                           f"below {band[0]:.3g} Hz to {band[1]:.3g} Hz")
    phase = np.unwrap(np.angle(response * np.sign(response[0].real)))
    if response[0].real == 0 or abs(phase[0]) > np.radians(10):
        raise MeasureError(f"the response's phase at {frequency[0]:.3g} Hz is "
                           f"{np.degrees(np.angle(response[0])):.1f} degrees, not flat")
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"need 3 frequencies inside {band[0]:.3g} to {band[1]:.3g} Hz, "
                           f"got {np.count_nonzero(inside)}")
    hertz, lag = frequency[inside], -phase[inside]
    if not (np.all(lag > 0) and np.all(lag < np.pi / 2)):
        raise MeasureError(f"the phase lag inside the band runs {np.degrees(lag.min()):.2f} to "
                           f"{np.degrees(lag.max()):.2f} degrees, not between 0 and 90")

    # Fit the pole's inverse, from the straight line through tan(lag) = f/pole
    inverse = np.sum(hertz * np.tan(lag)) / np.sum(hertz ** 2)
    for _ in range(50):
        residual = np.arctan(hertz * inverse) - lag
        slope = hertz / (1 + (hertz * inverse) ** 2)
        step = -np.sum(slope * residual) / np.sum(slope ** 2)
        inverse += step
        if abs(step) < 1e-12 * abs(inverse):
            break
    if not inverse > 0:
        raise MeasureError("the fitted pole is not a lag")
    return float(1 / inverse)


def bias_poles(folder, bands=BANDS, name="bias_ac"):
    """Phase-equivalent pole (Hz) of the tail current's response to vctrl over the loop's band, for each band."""
    files = [f"band{band}.txt" for band in bands]
    simulate(bias_deck(folder, bands), folder, name, files, f"{len(bands)} bands")
    poles = []
    for file in files:
        data = read(Path(folder) / file, BIAS_VECTORS)
        poles.append(fit_pole(data.time, data["tail_real"] + 1j * data["tail_imag"]))
    return poles


# Dividers' delays
DIVIDER_CODE = 8

# Take the least delay over two output edges of each divider. The step of 10 ps reads both delays
# within about 2 ps of a 5 ps step.
DIVIDER_AFTER = 12e-9
DIVIDER_STEP = 10e-12
DIVIDER_VECTORS = ["v(ref_clk)", "v(ref_k)", "v(fb_clk)", "v(fb)"]

# Start the reference counter at a count of one, as a reset would, so its first edge comes in the
# first input cycle and not after up to 31
COUNTER = ".ic v(xref_div.c0)={volts} v(xref_div.c1)=0 v(xref_div.c2)=0 v(xref_div.c3)=0 v(xref_div.c4)=0\n"


def divider_stop(code, m):
    """End of the divider run: two output edges of each divider after the start-up window."""
    return DIVIDER_AFTER + 2 * max(code, 8 * m) / REFERENCE + 1.5e-9


def divider_deck(folder, volts, code=DIVIDER_CODE, m=1):
    """Reference divider at code and feedback divider at m, each clocked through an inverter.

    Both take the reference frequency, and the PFD loads their outputs as in the core.
    """
    period = 1 / REFERENCE
    return f"""Irota divider delays, k = {code}, m = {m}
{ngspice.header()}{ngspice.netlist("ref_div", "fb_div", "pfd")}
.option method=trap klu

{DRIVE}
* supply, settings and enable
{decks.supply()}{decks.code("k", ["k0", "k1", "k2", "k3", "k4"], code, volts)}{decks.code("m", ["m0", "m1"], m, volts)}Ven en_src 0 {{vdd}}
Ren en_src en 1k

* clocks through an inverter each
Vclock clock 0 PULSE({{vdd}} 0 0.3n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
Xdref clock ref_clk vdd 0 drive
Xdfb clock fb_clk vdd 0 drive

* dividers, the PFD and the logic's clock and counter inputs as their loads
Xref_div ref_clk k0 k1 k2 k3 k4 ref_k clk_logic vdd 0 ref_div
Xfb_div fb_clk m0 m1 fb8 fb vdd 0 fb_div
Xpfd ref_k fb en up upb dn dnb vdd 0 pfd
Cclk clk_logic 0 20f
Cfb8 fb8 0 20f
{COUNTER.format(volts=volts)}
.control
option rshunt={RSHUNT:g}
tran {DIVIDER_STEP:.4g} {divider_stop(code, m):.4g}
set wr_singlescale
set wr_vecnames
wrdata {Path(folder) / "dividers.txt"} {" ".join(DIVIDER_VECTORS)}
.endc
"""


def divider_delays(folder, volts, code=DIVIDER_CODE, m=1, name="dividers"):
    """Reference and feedback dividers' least delays (s) from an input to the next output rising edge."""
    simulate(divider_deck(folder, volts, code, m), folder, name, ["dividers.txt"], "one transient")
    data = read(Path(folder) / "dividers.txt", DIVIDER_VECTORS)
    edges = {vector: crossings(data.time, data[vector], volts / 2, "rise") for vector in DIVIDER_VECTORS}
    reference = loopstart.divider_delay(edges["v(ref_clk)"], edges["v(ref_k)"], DIVIDER_AFTER)
    feedback = loopstart.divider_delay(edges["v(fb_clk)"], edges["v(fb)"], DIVIDER_AFTER)
    return reference, feedback


def measure(folder, corner, bands=None, delays=None, setting=(DIVIDER_CODE, 1)):
    """Every block figure the loop model takes, from decks run in folder at the run's corner.

    corner is the run's corner, as ngspice.corner() gives it or by name, and must be the one the decks'
    header is for. With bands, the ring table and the bias poles cover only those bands, and their
    entries name them. delays, the reference and feedback dividers' delays (s) that a run has measured
    already, take the place of the divider deck, which otherwise runs at setting (k, m).
    """
    where = ngspice.corner()
    name = corner if isinstance(corner, str) else corner["name"]
    if name != where["name"] or not isinstance(corner, str) and float(corner["vdd"]) != float(where["vdd"]):
        raise ngspice.SimulationError(f"corner {name} given, but the decks' header is for {where['name']}")
    volts = float(where["vdd"])
    chosen = list(BANDS if bands is None else bands)
    if not chosen or any(band not in BANDS for band in chosen) or len(set(chosen)) != len(chosen):
        raise ValueError(f"bands must be distinct values of {list(BANDS)}, got {bands}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"blocks: corner {where['name']}, vdd {volts} V, bands {chosen}", flush=True)

    vpre, hertz = ring_table(folder, volts, chosen)
    up, down = pump_sweep(folder, volts)
    lags, charges = charge_curve(folder, volts)
    r, c1, c2 = filter_values(folder, volts)
    poles = bias_poles(folder, chosen)
    reference_delay, feedback_delay = delays if delays is not None else divider_delays(folder, volts, *setting)

    ring = {"vctrl": list(RING_POINTS), "hz": hertz}
    bias = {"pole_hz": poles}
    if bands is not None:
        ring = {"bands": chosen, **ring}
        bias = {"bands": chosen, **bias}
    return {"corner": where["name"], "vdd": volts, "reference_hz": REFERENCE, "vpre": vpre,
            "ring": ring,
            "pump": {"code": PUMP_CODE, "vctrl": list(PUMP_POINTS), "up": up, "down": down},
            "charge": {"code": CHARGE_CODE, "vctrl": CHARGE_VCTRL, "lag": lags, "charge": charges},
            "filter": {"r": r, "c1": c1, "c2": c2},
            "bias": bias,
            "dividers": {"reference": reference_delay, "feedback": feedback_delay}}


def main():
    parser = argparse.ArgumentParser(description="Measure the loop model's block figures at the run's corner.")
    parser.add_argument("--bands", type=int, nargs="+", help="bands of the ring table and the bias poles")
    options = parser.parse_args()
    figures = measure(ngspice.workdir("blocks"), ngspice.corner(), options.bands)
    print(json.dumps(figures, indent=1))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasureError, ValueError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        sys.exit(1)
