"""First comparison after loop closure"""

from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, _edges, _signals, crossings


@dataclass(frozen=True)
class FirstComparison:
    reference: float
    feedback: float
    lag: float
    up_width: float
    down_width: float
    net: float
    error_pct: float


def high_time(time, value, level, start, stop):
    """Time that value spends at or above level within [start, stop], from linearly interpolated crossings."""
    time, (value,) = _signals(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty or outside the run "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # Cut the window at every crossing
    above = value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    share = (level - value[change]) / (value[change + 1] - value[change])
    cuts = time[change] + share * (time[change + 1] - time[change])
    points = np.concatenate(([start], cuts[(cuts > start) & (cuts < stop)], [stop]))

    # Judge each piece at its middle
    middles = (points[1:] + points[:-1]) / 2
    high = np.interp(middles, time, value) >= level
    return float(np.sum(np.diff(points)[high]))


def first_comparison(time, up, down, ref_edges, fb_edges, enable, level):
    """Net up pulse of the first comparison after enable against the phase error at the PFD's inputs.

    The comparison pairs the first reference and feedback edges after enable; their spacing must be
    under half a comparison period. Its net pulse is the up high time less the down high time over
    half a period from the earlier edge, so a latch left set counts against it. lag and net are
    positive when the feedback lags, and error_pct is their difference as a share of the lag.
    """
    time, (up, down) = _signals(time, up, down)
    ref_edges = _edges("ref_edges", ref_edges)
    fb_edges = _edges("fb_edges", fb_edges)

    # Pair the first edges after enable
    references = ref_edges[ref_edges > enable]
    feedbacks = fb_edges[fb_edges > enable]
    if len(references) < 2:
        raise MeasureError(f"found {len(references)} reference edges after enable at {enable:.6g} s, need 2")
    if len(feedbacks) == 0:
        raise MeasureError(f"no feedback edge after enable at {enable:.6g} s")
    reference, feedback = references[0], feedbacks[0]
    period = references[1] - references[0]
    lag = feedback - reference
    if abs(lag) >= period / 2:
        raise MeasureError(f"the first edges after enable are {lag:.6g} s apart, over half the period {period:.6g} s")
    if lag == 0:
        raise MeasureError("the first comparison has no phase error to compare the pulse with")

    # Integrate both pulses over half a period
    start = min(reference, feedback)
    stop = start + period / 2
    up_width = high_time(time, up, level, start, stop)
    down_width = high_time(time, down, level, start, stop)
    net = up_width - down_width
    return FirstComparison(reference=float(reference), feedback=float(feedback), lag=float(lag),
                           up_width=up_width, down_width=down_width, net=net,
                           error_pct=float((net - lag) / abs(lag) * 100))


def mean_current(time, current, start, stop):
    """Mean of a current over [start, stop], by the trapezoid rule on the samples and the window ends."""
    time, (current,) = _signals(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty or outside the run "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def current_error_pct(time, current, window, final):
    """Mean current over window against its mean over final, in percent of the final value."""
    early = mean_current(time, current, *window)
    settled = mean_current(time, current, *final)
    if settled == 0:
        raise MeasureError("the final current is zero")
    return float((early / settled - 1) * 100)


@dataclass(frozen=True)
class Alignment:
    reference: float
    feedback: float
    delay: float
    enable: float


def alignment(ref_edges, fb_edges, start, lag, period, margin=2e-9):
    """Reference delay that puts a divided reference edge lag ahead of a feedback edge, and the pump enable.

    The first feedback edge after start and the first divided reference edge of a run without delay
    set it: delaying the reference by delay (under one comparison period) moves every divided
    reference edge by as much, so the first one after the delay leads a feedback edge by lag. The
    pump is enabled margin after that first comparison.
    """
    ref_edges = _edges("ref_edges", ref_edges)
    fb_edges = _edges("fb_edges", fb_edges)
    if lag <= 0 or period <= 0 or lag >= period / 2:
        raise MeasureError("lag and period must be positive, with lag under half a period")
    late = fb_edges[fb_edges > start]
    if len(ref_edges) == 0 or len(late) == 0:
        raise MeasureError(f"need a divided reference edge and a feedback edge after {start:.6g} s")
    reference, feedback = float(ref_edges[0]), float(late[0])
    shift = feedback - lag - reference
    delay = shift - period * np.floor(shift / period)
    return Alignment(reference, feedback, float(delay), float(reference + delay + lag + margin))


def divider_delay(input_edges, output_edges, after):
    """Least delay from an input edge to the next output edge, over the output edges after a time."""
    input_edges = _edges("input_edges", input_edges)
    output_edges = _edges("output_edges", output_edges)
    if len(input_edges) == 0:
        raise MeasureError("input_edges holds no edges")
    later = output_edges[(output_edges > after) & (output_edges > input_edges[0])]
    if len(later) == 0:
        raise MeasureError(f"no output edge after {after:.6g} s with an input edge before it")
    previous = input_edges[np.searchsorted(input_edges, later) - 1]
    return float(np.min(later - previous))


@dataclass(frozen=True)
class LogicRun:
    opened: float
    closed: float
    locked: float

    @property
    def lock_time(self):
        """Time from the pump's enable to the assertion of locked."""
        return self.locked - self.closed


def logic_run(time, preset, pump_en, locked, level):
    """When the logic lowered preset, raised pump_en and asserted locked, each once and in that order.

    pump_en must rise after preset has fallen, so the loop is never driven while the filter is held.
    """
    time, (preset, pump_en, locked) = _signals(time, preset, pump_en, locked)
    events = {}
    for name, value, edge in (("preset", preset, "fall"), ("pump_en", pump_en, "rise"), ("locked", locked, "rise")):
        found = crossings(time, value, level, edge)
        if len(found) == 0:
            raise MeasureError(f"{name} never {'fell' if edge == 'fall' else 'rose'}")
        if len(found) > 1:
            raise MeasureError(f"{name} {'fell' if edge == 'fall' else 'rose'} {len(found)} times, expected once")
        events[name] = float(found[0])
    if not events["preset"] < events["pump_en"] < events["locked"]:
        raise MeasureError(f"preset fell at {events['preset']:.4g} s, pump_en rose at {events['pump_en']:.4g} s and "
                           f"locked rose at {events['locked']:.4g} s, not in that order")
    return LogicRun(events["preset"], events["pump_en"], events["locked"])


def corrects(phase, integral):
    """Whether a run that starts with the feedback lagging corrects with the right sign.

    The lag must shrink from the first comparison to the last, and the filter's integrating node,
    which holds the net charge, must rise.
    """
    phase = np.asarray(phase, dtype=float)
    integral = np.asarray(integral, dtype=float)
    if phase.ndim != 1 or integral.ndim != 1 or len(phase) < 2 or len(phase) != len(integral):
        raise MeasureError(f"need equal runs of two or more phases and integrals, got {phase.shape} and {integral.shape}")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(integral))):
        raise MeasureError("NaN or infinite phase or integral")
    if phase[0] <= 0:
        raise MeasureError(f"the run must start with the feedback lagging, got {phase[0]:.4g} s")
    return bool(abs(phase[-1]) < abs(phase[0]) and integral[-1] > integral[0])
