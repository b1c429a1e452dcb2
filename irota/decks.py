"""Deck pieces shared by the closed-loop and line benches."""

import re
from pathlib import Path

import numpy as np

from . import ngspice


def supply():
    """The supply, set by the corner's vdd parameter."""
    return "Vdd vdd 0 {vdd}\n"


def forced(volts, ring="xring"):
    """A ring start with one cell's outputs held apart in the operating point, so the ring starts as one wave."""
    return f".ic v({ring}.p0)={volts} v({ring}.n0)={volts - 0.8}\n"


def kick(ring="xring"):
    """A ring start by a 40 fC differential current kick, with the operating point left free.

    After a kick the ring's period wobbles by about 0.5% until 20 ns, against 0.2% after a forced start
    from 9 ns.
    """
    return f"Ikick {ring}.n0 {ring}.p0 pulse(0 200u 0 20p 20p 200p 1)\n"


# Neither start converges everywhere: under mismatch the forced operating point failed gmin and source
# stepping at ss_hot, seed 5, and the free one at ff_cold, seeds 3 and 4, each falling back to the 200 ns
# transient operating point in most analyses of a search (about 40 s each on the ring alone, minutes on
# the whole line). A run that may retry bounds that fallback to 1 ns, so a failed operating point costs
# little and shows in the log, and the next start is tried. The last start keeps the full fallback.
QUICK_FALLBACK = "optran 1 1 1 1n 1n 0\n"
FALLBACK = "Transient op started"


def first_clean(deck, folder, name, starts):
    """Log of deck(start, fallback) for the first start whose operating points all converge.

    Every start but the last runs with QUICK_FALLBACK and is dropped if its log shows the transient
    fallback or the run fails (its log is kept as NAME.startN.log). The last start runs with the
    configured fallback, and its log or its error stands.
    """
    for number, start in enumerate(starts, 1):
        if number == len(starts):
            return ngspice.run(deck(start, ""), folder, name)
        try:
            log = ngspice.run(deck(start, QUICK_FALLBACK), folder, name)
            if FALLBACK not in log:
                return log
            reason = "an operating point fell back to a transient"
        except ngspice.SimulationError as error:
            reason = str(error)
        log_path, kept = Path(folder) / f"{name}.log", Path(folder) / f"{name}.start{number}.log"
        if log_path.exists():
            log_path.replace(kept)
        print(f"{name}: start {number} of {len(starts)} dropped, {reason}; see {kept}", flush=True)
    raise ValueError("no start given")


def ring_deck(k, m, volts, control, start=None, fallback=""):
    """Ring and bias with the feedback divider as ck0's load, vctrl from a source, for a search."""
    return f"""Irota ring search, k = {k}, m = {m}
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias", "tap_mux", "fb_div")}{ngspice.levels("ring")}
.option method=trap klu
{supply()}
Vvctrl vctrl_src 0 dc 0.85
Rvctrl vctrl_src vctrl 100
Cvctrl vctrl 0 2.5p
{code("band", ["band0", "band1", "band2"], 0, volts)}{code("m", ["m0", "m1"], m, volts)}
Xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
Cvpre vpre 0 1p
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
Xfb_div ck0 m0 m1 fb8 fb vdd 0 fb_div
{start or forced(volts)}.control
{fallback}{control}
.endc
.end
"""


def find_lock(k, m, volts, folder, reference=312.5e6, settle=20e-9, cycles=5, tolerance=1e-4, accept=1e-3,
              starts=None):
    """Band, vctrl and tuning slope (Hz/V) at which the ring runs at 8m/k of the reference.

    The secant steps stop within tolerance of the target, and a result further off than accept raises.
    starts are ring starts to try in turn (see first_clean); the default is the forced start alone.
    """
    target = reference * 8 * m / k
    control = search(target, volts, settle=settle, cycles=cycles, tolerance=tolerance)
    starts = starts or [forced(volts)]
    log = first_clean(lambda start, fallback: ring_deck(k, m, volts, control, start, fallback), folder, "search",
                      starts)
    found = ngspice.values(log)
    if not {"search_band", "search_vctrl", "search_mhz"} <= found.keys():
        raise ngspice.SimulationError(f"the search found no band and vctrl; see {folder}/search.log")
    if abs(found["search_mhz"] * 1e6 / target - 1) > accept:
        raise ngspice.SimulationError(f"the search ended at {found['search_mhz']:.3f} MHz, not {target / 1e6:.3f}; "
                                      f"see {folder}/search.log")
    points = [(float(v), float(f)) for v, f in re.findall(r"(?m)^secant_point = (\S+) (\S+)\s*$", log)]
    if len(points) < 2:
        raise ngspice.SimulationError(f"the search left {len(points)} points in its band; see {folder}/search.log")
    volts_seen = np.array([v for v, _ in points])
    hertz = np.array([f for _, f in points])
    slope = float(np.polyfit(volts_seen, hertz, 1)[0]) if np.ptp(volts_seen) > 0 else 0.0
    if slope <= 0:
        raise ngspice.SimulationError(f"the ring's tuning slope is {slope:.3g} Hz/V, not positive")
    return int(round(found["search_band"])), found["search_vctrl"], slope, points


def code(name, nets, value, volts):
    """Static code inputs, each driven from a rail through 1 kohm as a register output would be."""
    lines = []
    for bit, net in enumerate(nets):
        level = volts if value >> bit & 1 else 0
        lines += [f"V{name}{bit} {net}_src 0 dc {level}", f"R{name}{bit} {net}_src {net} 1k"]
    return "\n".join(lines) + "\n"


# Control window of vctrl
WINDOW = (0.5, 1.2)


def clamp(variable, window=WINDOW):
    """Control lines that hold a shell variable inside the control window."""
    low, high = window
    return (f"if ${variable} > {high}\n"
            f"set {variable} = {high}\n"
            "end\n"
            f"if ${variable} < {low}\n"
            f"set {variable} = {low}\n"
            "end\n")


def checked(probe, half, settle, cycles, stop, where):
    """Control lines that measure two rising edges and stop the run if the analysis or a measure failed.

    A failed meas can keep an old value, and an aborted tran leaves an empty plot, so both edges are
    set to -1 in the new plot first and the run quits unless they came out in order and the analysis
    reached its stop time.
    """
    return ("let edge_a = -1\n"
            "let edge_b = -1\n"
            "let tend = -1\n"
            "let tend = time[length(time) - 1]\n"
            f"if tend < {stop * 0.999:.6g}\n"
            f"echo search stopped: the analysis ended early at {where}\n"
            "quit 1\n"
            "end\n"
            f"meas tran edge_a when {probe}={half:.4f} rise=1 td={settle:.4g}\n"
            f"meas tran edge_b when {probe}={half:.4f} rise={cycles + 1} td={settle:.4g}\n"
            "if edge_b <= edge_a\n"
            f"echo search stopped: no edges found at {where}\n"
            "quit 1\n"
            "end\n"
            "if edge_a <= 0\n"
            f"echo search stopped: no edges found at {where}\n"
            "quit 1\n"
            "end\n")


def search(target, volts, probe="v(ck0)", start=0.85, tolerance=1e-4, settle=20e-9, cycles=5):
    """Control lines that pick the band and then solve vctrl so the ring runs at target.

    The band is searched by successive approximation at the start voltage, keeping the nearer of the
    two bands around the target, as the sequencer does. The last trial that passed is the lower of
    the two and the last that failed the upper one, so only band 0 needs a measure of its own. vctrl is then solved by secant steps. The
    deck must hold sources Vband0..2 (band code) and Vvctrl. The search prints search_band,
    search_vctrl and search_mhz.
    """
    half = volts / 2
    period = 1 / target
    stop = settle + (cycles + 2) * period * 1.6

    # Every tran opens a new plot, so the search keeps its state in shell variables
    def keep(variable, expression):
        return f"let scratch = {expression}\nset {variable} = \"$&scratch\"\n"

    def measure(variable, band="$band"):
        return (f"tran 50p {stop:.4g}\n"
                + checked(probe, half, settle, cycles, stop, f"band {band}, vctrl $vtry V")
                + keep(variable, f"{cycles}/(edge_b - edge_a)"))

    def set_band(variable):
        return "".join(keep("level", f"(floor(${variable}/{2 ** bit}) - 2*floor(${variable}/{2 ** (bit + 1)}))*{volts}")
                       + f"alter Vband{bit} dc = $level\n" for bit in range(3))

    return ("set target = " + f"{target}\n"
            f"set vtry = {start}\n"
            "alter Vvctrl dc = $vtry\n"
            "set band = 0\n"
            "set bit = 4\n"
            "while $bit >= 1\n"
            + keep("trial", "$band + $bit") + set_band("trial") + measure("ftrial", "$trial") +
            "if $ftrial <= $target\n"
            "set band = $trial\n"
            "set flow = $ftrial\n"
            "else\n"
            "set fhigh = $ftrial\n"
            "end\n"
            + keep("bit", "$bit/2") +
            "end\n"
            "if $band = 0\n"
            + set_band("band") + measure("flow") +
            "end\n"
            "set fnear = $flow\n"
            "if $band < 7\n"
            "if abs($fhigh - $target) < abs($flow - $target)\n"
            + keep("band", "$band + 1") +
            "set fnear = $fhigh\n"
            "end\n"
            "end\n"
            + set_band("band") +
            "echo secant_point = $vtry $fnear\n"
            "set v0 = $vtry\n"
            "set f0 = $fnear\n"
            + keep("v1", "$v0 + ($target - $f0)/(0.45*$f0)") + clamp("v1") +
            "set f1 = $f0\n"
            "set step = 0\n"
            "while $step < 6\n"
            "alter Vvctrl dc = $v1\n"
            "set vtry = $v1\n"
            + measure("f1") +
            "echo secant_point = $v1 $f1\n"
            f"if abs($f1 - $target) < {tolerance}*$target\n"
            "break\n"
            "end\n"
            + keep("slope", "($f1 - $f0)/($v1 - $v0)") +
            "if $slope <= 0\n"
            "echo search stopped: the ring does not speed up with vctrl near $v1 V in band $band\n"
            "quit 1\n"
            "end\n"
            "set v0 = $v1\n"
            "set f0 = $f1\n"
            + keep("v1", "$v1 + ($target - $f1)/$slope") + clamp("v1") +
            "if $v1 = $v0\n"
            "echo search stopped: the target needs vctrl outside its window in band $band\n"
            "quit 1\n"
            "end\n"
            + keep("step", "$step + 1") +
            "end\n"
            + keep("search_band", "$band") + keep("search_vctrl", "$v1") + keep("search_mhz", "$f1/1e6") +
            "echo search_band = $search_band\n"
            "echo search_vctrl = $search_vctrl\n"
            "echo search_mhz = $search_mhz\n")


def correct(target, volts, slope, probe="v(ck0)", tolerance=1e-4, settle=20e-9, cycles=5, tries=3, stop=None):
    """Control lines that trim vctrl, from a known tuning slope, until the ring runs at target.

    Used where a search on a smaller deck found the operating point and the whole deck must reach
    it with its own mismatch draw. It leaves the last run's plot current and prints trim_hz.
    """
    half = volts / 2
    stop = stop or settle + (cycles + 2) * 1.6 / target
    return (f"set trim = 0\n"
            f"while $trim < {tries}\n"
            f"tran 20p {stop:.4g}\n"
            + checked(probe, half, settle, cycles, stop, "trim $trim, vctrl $vnow") +
            f"let scratch = {cycles}/(edge_b - edge_a)\n"
            "set fnow = \"$&scratch\"\n"
            "echo trim_hz = $fnow\n"
            f"if abs($fnow - {target}) < {tolerance}*{target}\n"
            "break\n"
            "end\n"
            f"let scratch = $vnow + ({target} - $fnow)/{slope}\n"
            "set vnow = \"$&scratch\"\n"
            + clamp("vnow") +
            "alter Vvctrl dc = $vnow\n"
            "let scratch = $trim + 1\n"
            "set trim = \"$&scratch\"\n"
            "end\n"
            "echo trim_vctrl = $vnow\n")
