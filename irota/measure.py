"""Waveform measurements"""

from dataclasses import dataclass

import numpy as np

EDGES = ("rise", "fall", "both")


class MeasureError(ValueError):
    """A measurement could not be made from the waveform given."""


@dataclass(frozen=True)
class Jitter:
    rms: float
    peak_to_peak: float
    mean_period: float
    periods: int


@dataclass(frozen=True)
class StepError:
    error: float
    index: int
    deviation: float


@dataclass(frozen=True)
class LockState:
    locked: bool
    frequency_error: float
    phase_error_max: float
    lock_time: float | None
    periods: int

    def __getitem__(self, name):
        return getattr(self, name)


def _signals(time, *signals):
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    for array in [time, *signals]:
        if array.ndim != 1:
            raise MeasureError(f"expected one-dimensional arrays, got shape {array.shape}")
        if len(array) != len(time):
            raise MeasureError(f"arrays of unequal length: {len(time)} time points against {len(array)} values")
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"NaN or infinite sample at index {int(np.flatnonzero(~np.isfinite(array))[0])}")
    if len(time) < 2:
        raise MeasureError(f"need at least 2 samples, got {len(time)}")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"time decreases at index {int(np.flatnonzero(np.diff(time) < 0)[0]) + 1}")
    return time, signals


def _edges(name, edges):
    edges = np.atleast_1d(np.asarray(edges, dtype=float))
    if edges.ndim != 1:
        raise MeasureError(f"{name}: expected a one-dimensional array of edge times")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name}: NaN or infinite edge time")
    if np.any(np.diff(edges) < 0):
        raise MeasureError(f"{name}: edge times are not in order")
    return edges


def _range(value, level):
    return f"signal spans {value.min():.6g} to {value.max():.6g} against level {level:.6g}"


def crossings(time, value, level, edge="rise"):
    """Linearly interpolated times at which value crosses level; empty when it never does."""
    if edge not in EDGES:
        raise MeasureError(f"edge must be one of {', '.join(EDGES)}, got {edge!r}")
    time, (value,) = _signals(time, value)

    # Find side changes
    above = value >= level
    change = np.flatnonzero(above[1:] != above[:-1])
    rising = above[change + 1]
    if edge == "rise":
        change = change[rising]
    elif edge == "fall":
        change = change[~rising]

    # Interpolate between the two samples
    before, after = value[change], value[change + 1]
    share = (level - before) / (after - before)
    return time[change] + share * (time[change + 1] - time[change])


def differential_crossings(time, plus, minus, edge="rise"):
    """Times at which plus - minus crosses zero."""
    time, (plus, minus) = _signals(time, plus, minus)
    return crossings(time, plus - minus, 0.0, edge)


def _rising(time, value, level, count):
    time, (value,) = _signals(time, value)
    found = crossings(time, value, level, "rise")
    if len(found) < count:
        raise MeasureError(f"found {len(found)} rising crossings, need {count} ({_range(value, level)})")
    return found


def frequency(time, value, level, cycles=10):
    """Mean frequency over the last cycles periods, from rising crossings."""
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, got {cycles}")
    found = _rising(time, value, level, cycles + 1)
    return cycles / (found[-1] - found[-cycles - 1])


def period_jitter(time, value, level, cycles=None):
    """Rms and peak-to-peak spread of the periods between rising crossings, over the last cycles if given."""
    if cycles is not None and cycles < 2:
        raise MeasureError(f"cycles must be at least 2, got {cycles}")
    found = _rising(time, value, level, 3 if cycles is None else cycles + 1)
    periods = np.diff(found if cycles is None else found[-cycles - 1:])
    return Jitter(rms=float(np.std(periods)), peak_to_peak=float(np.ptp(periods)),
                  mean_period=float(np.mean(periods)), periods=len(periods))


def duty(time, value, level, cycles=10):
    """High time as a percentage of the period over the last cycles full periods."""
    if cycles < 1:
        raise MeasureError(f"cycles must be at least 1, got {cycles}")
    rises = _rising(time, value, level, cycles + 1)[-cycles - 1:]
    falls = crossings(time, value, level, "fall")

    # Pair rises with next falls
    high = falls[np.searchsorted(falls, rises[:-1], side="right")] - rises[:-1]
    return 100.0 * np.sum(high) / (rises[-1] - rises[0])


def edge_delays(time_from, time_to):
    """Delay from each edge of time_from to the first strictly later edge of time_to."""
    time_from = _edges("time_from", time_from)
    time_to = _edges("time_to", time_to)
    if len(time_from) == 0:
        raise MeasureError("time_from holds no edges")
    following = np.searchsorted(time_to, time_from, side="right")
    missing = following >= len(time_to)
    if np.any(missing):
        raise MeasureError(f"{int(missing.sum())} of {len(time_from)} edges have no later edge to match, "
                           f"the first at {time_from[missing][0]:.6g} s")
    return time_to[following] - time_from


def steps(trigger_times, limit=None):
    """Steps between adjacent triggers for the first launch that every trigger answers.

    The edges of the first trigger stand for the launches. Each other trigger contributes its edge
    nearest to the launch, and the launch counts only if every such edge lies within limit of it and
    closer to it than to the neighbouring launches.
    """
    triggers = [_edges(f"trigger {i}", times) for i, times in enumerate(trigger_times)]
    if len(triggers) < 2:
        raise MeasureError(f"need at least 2 triggers, got {len(triggers)}")
    for i, times in enumerate(triggers):
        if len(times) == 0:
            raise MeasureError(f"trigger {i} has no edges")

    launches = triggers[0]
    limit = np.inf if limit is None else limit
    for n, launch in enumerate(launches):
        # Bound pairing by neighbouring launches
        before = min((launch - launches[n - 1]) / 2 if n > 0 else np.inf, limit)
        after = min((launches[n + 1] - launch) / 2 if n + 1 < len(launches) else np.inf, limit)

        paired = [launch]
        for times in triggers[1:]:
            nearest = times[np.argmin(np.abs(times - launch))]
            if not -before < nearest - launch < after:
                break
            paired.append(nearest)
        else:
            return np.diff(paired)
    raise MeasureError(f"no launch among {len(launches)} is answered by all {len(triggers)} triggers")


def _steps(steps):
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or len(steps) == 0:
        raise MeasureError("steps must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(steps)):
        raise MeasureError("NaN or infinite step")
    return steps


def step_error(steps, target):
    """Worst absolute deviation of a step from target, with its index and signed deviation."""
    deviation = _steps(steps) - target
    index = int(np.argmax(np.abs(deviation)))
    return StepError(error=float(abs(deviation[index])), index=index, deviation=float(deviation[index]))


def step_mean(steps):
    """Mean of the steps."""
    return float(np.mean(_steps(steps)))


def lock_state(ref_edges, fb_edges, target_frequency, ring_edges, period, window=40):
    """Lock over the last window comparison periods, as the loop's lock definition states it.

    Comparison period i runs from reference edge i to edge i + 1. Its phase error is the time from
    reference edge i to the nearest feedback edge (positive when feedback lags), and its frequency
    error is the ring's mean frequency over the period against target_frequency. lock_time is the
    start of the final run of good periods, given only when the loop is locked.
    """
    ref_edges = _edges("ref_edges", ref_edges)
    fb_edges = _edges("fb_edges", fb_edges)
    ring_edges = _edges("ring_edges", ring_edges)
    if window < 1 or period <= 0 or target_frequency <= 0:
        raise MeasureError("window, period and target_frequency must be positive")
    if len(ref_edges) < window + 1:
        raise MeasureError(f"found {len(ref_edges)} reference edges, need {window + 1} for {window} periods")
    if len(fb_edges) == 0:
        raise MeasureError("fb_edges holds no edges")
    if len(ring_edges) < 2:
        raise MeasureError(f"found {len(ring_edges)} ring edges, need at least 2")

    # Pair references with nearest feedback
    later = np.clip(np.searchsorted(fb_edges, ref_edges), 0, len(fb_edges) - 1)
    earlier = np.clip(later - 1, 0, len(fb_edges) - 1)
    phase = np.where(np.abs(fb_edges[earlier] - ref_edges) < np.abs(fb_edges[later] - ref_edges),
                     fb_edges[earlier], fb_edges[later]) - ref_edges

    # Count ring cycles per period
    starts, stops = ref_edges[:-1], ref_edges[1:]
    count = np.arange(len(ring_edges), dtype=float)
    cycles = np.interp(stops, ring_edges, count) - np.interp(starts, ring_edges, count)
    error = cycles / (stops - starts) / target_frequency - 1

    # Mark uncovered periods as stopped
    uncovered = (starts < ring_edges[0]) | (stops > ring_edges[-1])
    error[uncovered] = -1.0

    # Leave out final periods that end within two ring cycles of the last ring edge. The end of the
    # run cuts them short, whereas a stopped ring leaves longer gaps, which stay in as failures.
    short = (stops > ring_edges[-1]) & (stops <= ring_edges[-1] + 2 / target_frequency)
    keep = len(stops)
    while keep > 0 and short[keep - 1]:
        keep -= 1
    phase, error, starts = phase[:keep], error[:keep], starts[:keep]
    if keep < window:
        raise MeasureError(f"found {keep} comparison periods covered by ring edges, need {window}")

    # Judge periods and window
    good = (np.abs(error) <= 1e-3) & (np.abs(phase) < 0.01 * period)
    locked = bool(good[-window:].all())
    bad = np.flatnonzero(~good)
    lock_time = None
    if locked:
        lock_time = float(starts[bad[-1] + 1] if len(bad) else starts[0])
    worst_error = error[-window:][np.argmax(np.abs(error[-window:]))]
    worst_phase = phase[-window:][np.argmax(np.abs(phase[-window:]))]
    return LockState(locked=locked, frequency_error=float(worst_error), phase_error_max=float(worst_phase),
                     lock_time=lock_time, periods=keep)


def delivered_power(time, source_current, volts, start, stop):
    """Mean power a supply delivers over [start, stop], positive when it delivers.

    ngspice gives the current through a voltage source from its plus node into the source, so a
    delivering supply shows a negative current.
    """
    if np.ndim(volts) == 0:
        volts = np.full(np.shape(time), float(volts))
    time, (source_current, volts) = _signals(time, source_current, volts)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty or outside the run "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")

    # Integrate over the window
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    delivered = -np.interp(points, time, source_current) * np.interp(points, time, volts)
    energy = np.sum(np.diff(points) * (delivered[1:] + delivered[:-1]) / 2)
    return float(energy / (stop - start))


def fundamental(time, value, frequency, periods):
    """Amplitude of the component at frequency over the last whole periods, from a uniform resample."""
    time, (value,) = _signals(time, value)
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a positive whole number, got {periods}")
    periods = int(periods)
    span = periods / frequency
    if span > time[-1] - time[0]:
        raise MeasureError(f"{periods} periods take {span:.6g} s, the run holds {time[-1] - time[0]:.6g} s")

    # Resample uniformly
    start = time[-1] - span
    native = int(np.sum(time >= start))
    samples = max(64 * periods, 2 * native)
    grid = start + span * np.arange(samples) / samples
    resampled = np.interp(grid, time, value)

    # Correlate with the fundamental
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * np.abs(np.mean(resampled * phasor)))
