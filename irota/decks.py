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


def operating_point(log):
    """{node: volts} of the last transient operating point that ngspice printed in a log.

    Branch currents are left out. A log without the table, or a table row that does not read as a
    node and a number, raises SimulationError.
    """
    at = log.rfind("Initial Transient Solution")
    if at < 0:
        raise ngspice.SimulationError("the log holds no transient operating point")
    lines = log[at:].split("\n")
    heading = next((number for number, line in enumerate(lines) if line.split()[:2] == ["Node", "Voltage"]), None)
    if heading is None or not lines[heading + 1].startswith("----"):
        raise ngspice.SimulationError("the transient operating point has no node table")
    points = {}
    for line in lines[heading + 2:]:
        if not line.strip():
            break
        words = line.split()
        try:
            name, volts = words[0].lower(), float(words[1])
        except (IndexError, ValueError):
            raise ngspice.SimulationError(f"unreadable operating point row {line.strip()!r}") from None
        if len(words) != 2:
            raise ngspice.SimulationError(f"unreadable operating point row {line.strip()!r}")
        if "#" not in name:
            points[name] = volts
    if not points:
        raise ngspice.SimulationError("the transient operating point lists no node")
    return points


def nodeset(points, blocks, within="", skip=()):
    """A .nodeset card for every node inside the named instances, from an operating point.

    Names take the prefix within, for a deck that holds the same instances one level down. Nodes in
    skip are left out, since a node held by .ic must not get a second value.
    """
    chosen = [(within + name, volts) for name, volts in points.items()
              if "." in name and name.split(".")[0] in blocks and within + name not in skip]
    if not chosen:
        raise ngspice.SimulationError(f"the operating point holds no node inside {', '.join(blocks)}")
    return guesses(chosen)


def guesses(pairs):
    """A .nodeset card from (node, volts) pairs, eight to a line."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no nodes given")
    items = [f"v({name})={volts:.6g}" for name, volts in pairs]
    rows = [" ".join(items[start:start + 8]) for start in range(0, len(items), 8)]
    return ".nodeset " + "\n+ ".join(rows) + "\n"


# Last line cell of bias segments a, b and c, and of the cells before the two end cells, as
# tools/make_line.py builds them
SEGMENTS = (10, 20, 29)
CELLS = 27


def idle_segments(m, volts, line="xline"):
    """(node, volts) guesses for the line segments that select m turns off.

    An off segment's bias nets sit at vss and its cells' outputs at the supply. Their tails and
    converters float on leakage, which direct Newton iteration cannot find unaided.
    """
    if m not in (1, 2, 3):
        raise ValueError(f"m must be 1, 2 or 3, got {m}")
    pairs = []
    for number in range(m, 3):
        segment = "abc"[number]
        pairs += [(f"{line}.vbn_{segment}", 0.0), (f"{line}.vbc_{segment}", 0.0)]
        pairs += [(f"{line}.{side}{cell}", volts) for cell in range(SEGMENTS[number - 1] + 1, SEGMENTS[number] + 1)
                  for side in "pn"]
    return pairs


def held_apart(points):
    """Whether an operating point holds the ring (xring) apart as the forced start does, p0 above n0."""
    try:
        return points["xring.p0"] - points["xring.n0"] > 0.4
    except KeyError as missing:
        raise ngspice.SimulationError(f"the operating point has no ring node {missing}") from None


def inner(points, level, instance, net):
    """A net inside an instance of a level: LEVEL.INSTANCE.NET, or LEVEL.INSTANCE_NET once the level is a flat extraction."""
    for name in (f"{level}.{instance}.{net}", f"{level}.{instance}_{net}"):
        if name in points:
            return points[name]
    raise KeyError(f"{level}.{instance}.{net}")


def line_guesses(points, m, volts, line="xline"):
    """(node, volts) guesses for the whole line with its trigger input low, from a ring's operating point.

    The running segments are replicas of the ring's cells on the same bias, so each of their cells
    takes the low level and tail voltage of the ring's cells, and each converter the nodes of the
    ring's last converter, whose inputs have the same sense. points must hold a ring (xring, output
    ck7) held apart by the forced start. The idle segments are guessed as idle_segments() does.
    """
    if m not in (1, 2, 3):
        raise ValueError(f"m must be 1, 2 or 3, got {m}")
    if not held_apart(points):
        raise ngspice.SimulationError("the ring is not held apart, so its cells do not show the line's state")
    try:
        low = float(np.mean([points[f"xring.n{cell}"] for cell in range(1, 8)]))
        tail = float(np.mean([inner(points, "xring", f"xcell{cell}", "tail") for cell in range(1, 7)]))
        converter = {part: inner(points, "xring", "xconv7", part) for part in ("dn", "tail", "dp", "mid", "fold")}
        output = points["ck7"]
    except KeyError as missing:
        raise ngspice.SimulationError(f"the operating point has no ring node {missing}") from None
    last = SEGMENTS[m - 1]

    # Receiver, launch and lead cells, and the running line cells
    pairs = [(f"{line}.lp0", 0.0), (f"{line}.ln0", volts)]
    cells = [("launch", "lp1", "ln1"), ("lead1", "lp2", "ln2"), ("lead2", "p0", "n0")]
    cells += [(f"cell{cell}" if cell <= CELLS else f"end{cell - CELLS}", f"p{cell}", f"n{cell}")
              for cell in range(1, last + 1)]
    for name, plus, minus in cells:
        pairs += [(f"{line}.{plus}", low), (f"{line}.{minus}", volts), (f"{line}.x{name}.tail", tail)]

    # Converters on every running output
    for label in ["l1", "l2"] + [str(node) for node in range(last + 1)]:
        pairs += [(f"{line}.xconv{label}.{part}", value) for part, value in converter.items()]
        pairs.append((f"{line}.c{label}", output))
    return pairs + idle_segments(m, volts, line)


def ring_deck(k, m, volts, control, start=None, fallback="", held=""):
    """Ring and bias with the feedback divider as ck0's load, vctrl from a source, for a search."""
    return f"""Irota ring search, k = {k}, m = {m}
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias", "tap_mux", "fb_div", "ring")}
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
{held}{start or forced(volts)}.control
{fallback}{control}
.endc
.end
"""


# Below this temperature leakage is too small for a guessed operating point to converge directly. At
# ff_cold even a deck's own operating point as a .nodeset left gmin stepping in place, and that
# stepping took a quarter to two thirds longer than without the guess, so no deck is guided there.
GUIDE_FLOOR = 0.0


def guiding():
    """Whether this run's corner is warm enough for operating-point guides to help."""
    return ngspice.corner()["temp"] >= GUIDE_FLOOR


def divider_probe(k, m, volts, start, folder, name="probe"):
    """A .nodeset card for the feedback divider from a short run of the ring deck, or "" if its operating point failed.

    Each stage of the divider feeds its own output back through a dynamic node, so its DC solution
    sits on leakage between the rails. Direct Newton iteration cannot find it unaided and every
    analysis of a search fell back to dynamic gmin stepping (about 2,000 iterations). The divider's
    solution does not depend on band or vctrl, because the start holds its clock at a rail.
    A run that failed or fell back keeps its log as NAME.failed.log.
    """
    try:
        log = ngspice.run(ring_deck(k, m, volts, "tran 10p 20p\n", start, QUICK_FALLBACK), folder, name)
        reason = "its operating point fell back to a transient" if FALLBACK in log else ""
    except ngspice.SimulationError as error:
        reason = str(error)
    if not reason:
        return nodeset(operating_point(log), ("xfb_div",))
    log_path = Path(folder) / f"{name}.log"
    if log_path.exists():
        log_path.replace(Path(folder) / f"{name}.failed.log")
    print(f"{name}: start dropped, {reason}", flush=True)
    return ""


def find_lock(k, m, volts, folder, reference=312.5e6, settle=20e-9, cycles=5, tolerance=1e-4, accept=1e-3,
              starts=None, band=None):
    """Band, vctrl and tuning slope (Hz/V) at which the ring runs at 8m/k of the reference.

    With band given, the band search is left out and vctrl is solved in that band.

    The secant steps stop within tolerance of the target, and a result further off than accept raises.
    starts are ring starts to try in turn (see first_clean); the default is the forced start alone.
    Where guiding() allows, each start but the last is first probed by divider_probe, which also
    gives the search its guide.
    """
    target = reference * 8 * m / k
    control = search(target, volts, settle=settle, cycles=cycles, tolerance=tolerance, band=band, accept=accept)
    starts = starts or [forced(volts)]

    # Probe the starts in turn and guide the first clean one to the divider's solution. A start whose
    # probe fell back would fall back in the search too, so it is skipped, but never the last start.
    tried = [(start, "") for start in starts]
    if guiding():
        tried = [(starts[-1], "")]
        for number, start in enumerate(starts if len(starts) == 1 else starts[:-1], 1):
            held = divider_probe(k, m, volts, start, folder, f"probe{number}")
            if held:
                tried = [(start, held)] + [(later, "") for later in starts[number:]]
                break
    log = first_clean(lambda start, fallback: ring_deck(k, m, volts, control, start[0], fallback, start[1]), folder,
                      "search", tried)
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


def paused(probe, half, settle, cycles, pause, stop, where):
    """Control lines that run a transient to stop, paused at pause, and measure two rising edges.

    A ring that gave both edges by the pause is measured there and the rest of the run is dropped.
    Otherwise the run resumes to stop and is checked as a whole, as checked() does. An analysis that
    ended before the pause quits the run.
    """
    return ("let edge_a = -1\n"
            "let edge_b = -1\n"
            "let tend = -1\n"
            "delete all\n"
            f"stop when time > {pause:.6g}\n"
            f"tran 50p {stop:.4g}\n"
            "delete all\n"
            "let tend = time[length(time) - 1]\n"
            f"if tend < {min(pause, stop) * 0.999:.6g}\n"
            f"echo search stopped: the analysis ended early at {where}\n"
            "quit 1\n"
            "end\n"
            f"meas tran edge_a when {probe}={half:.4f} rise=1 td={settle:.4g}\n"
            f"meas tran edge_b when {probe}={half:.4f} rise={cycles + 1} td={settle:.4g}\n"
            "let early = (edge_b gt edge_a) * (edge_a gt 0) * (edge_b lt tend)\n"
            "if early < 0.5\n"
            "resume\n"
            + checked(probe, half, settle, cycles, stop, where) +
            "end\n")


def search(target, volts, probe="v(ck0)", start=0.85, tolerance=1e-4, settle=20e-9, cycles=5, band=None, accept=1e-3):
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

    # Pause each trial where a ring 10% below the target has given its edges, with 100 ps to spare.
    # The window to stop holds rings down to about half the target, which the band trials need.
    pause = settle + (cycles + 1) * period / 0.9 + 100e-12

    # Every tran opens a new plot, so the search keeps its state in shell variables
    def keep(variable, expression):
        return f"let scratch = {expression}\nset {variable} = \"$&scratch\"\n"

    def measure(variable, band="$band"):
        return (paused(probe, half, settle, cycles, pause, stop, f"band {band}, vctrl $vtry V")
                + keep(variable, f"{cycles}/(edge_b - edge_a)"))

    def set_band(variable):
        return "".join(keep("level", f"(floor(${variable}/{2 ** bit}) - 2*floor(${variable}/{2 ** (bit + 1)}))*{volts}")
                       + f"alter Vband{bit} dc = $level\n" for bit in range(3))

    opening = ("set target = " + f"{target}\n"
               f"set vtry = {start}\n"
               "alter Vvctrl dc = $vtry\n")
    if band is not None:
        choose = f"set band = {int(band)}\n" + set_band("band") + measure("fnear")
    else:
        choose = (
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
            "end\n")
    return (opening + choose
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
            # A step of a millivolt or less can land inside the frequency measure's own spread, so a
            # point already within the acceptance ends the search there
            f"if abs($f1 - $target) < {accept}*$target\n"
            "break\n"
            "end\n"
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
