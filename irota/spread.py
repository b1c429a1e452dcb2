"""Step spread of the tap path, stage by stage"""

from dataclasses import dataclass

import numpy as np

from .measure import MeasureError

STAGES = ("cells", "converter", "mux", "buffer")


@dataclass(frozen=True)
class StageSpread:
    """Figures of one stage of the tap path.

    error is the worst step error measured at the stage's output against the target step, index
    the step where it occurs. added is the worst change of one step that this stage alone makes,
    the largest difference of its own delay between adjacent taps, and sigma the standard deviation
    of its own delay over the taps. The first stage has no input of its own, so its added is the
    largest deviation of a step from the mean step and its sigma that of the steps.
    """

    error: float
    index: int
    added: float
    sigma: float


def tap_edges(edges, start, stop):
    """The first edge of each tap within [start, stop); a tap without one raises MeasureError."""
    found = []
    for tap, times in enumerate(edges):
        times = np.atleast_1d(np.asarray(times, dtype=float))
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise MeasureError(f"tap {tap}: edge times must be a finite one-dimensional array")
        inside = times[(times >= start) & (times < stop)]
        if len(inside) == 0:
            raise MeasureError(f"tap {tap} has no edge between {start:.6g} and {stop:.6g} s")
        found.append(inside[0])
    return np.array(found)


def _times(name, times, taps=None):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or len(times) < 3:
        raise MeasureError(f"{name}: need one edge time for each of at least 3 taps")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{name}: NaN or infinite edge time")
    if taps is not None and len(times) != taps:
        raise MeasureError(f"{name}: {len(times)} taps against {taps} at the first stage")
    return times


def out_of_order(stages):
    """[(stage, tap)] of every tap whose edge at a stage's output does not come after its input.

    A tap path wired to another node than the one measured as its input shows here, so a bench can
    report it and keep its step figures, which do not depend on the stage order.
    """
    if not stages:
        raise MeasureError("no stages given")
    found = []
    before = None
    for name, times in stages.items():
        times = _times(name, times, None if before is None else len(before))
        if before is not None:
            found += [(name, int(tap)) for tap in np.flatnonzero(times - before <= 0)]
        before = times
    return found


def stage_spread(stages, target):
    """StageSpread of each stage, in order, from the edge time of every tap at each stage's output.

    stages maps a stage name to its tap times (one edge for each tap, the same taps at every stage),
    in the order of the path. Every stage's edge must come after the same tap's edge at the stage
    before it, which catches a swapped stage or an edge of the wrong direction.
    """
    if target <= 0:
        raise MeasureError(f"target step must be positive, got {target}")
    if not stages:
        raise MeasureError("no stages given")
    figures = {}
    before = None
    for name, times in stages.items():
        times = _times(name, times, None if before is None else len(before))
        steps = np.diff(times)
        deviation = steps - target
        index = int(np.argmax(np.abs(deviation)))
        if before is None:
            own = steps - np.mean(steps)
            spread = steps
        else:
            delay = times - before
            if np.any(delay <= 0):
                tap = int(np.flatnonzero(delay <= 0)[0])
                raise MeasureError(f"{name}: tap {tap} leaves at {times[tap]:.6g} s, not after its input "
                                   f"at {before[tap]:.6g} s")
            own = np.diff(delay)
            spread = delay
        added = float(np.max(np.abs(own)))
        sigma = float(np.std(spread, ddof=1))
        figures[name] = StageSpread(error=float(abs(deviation[index])), index=index, added=added, sigma=sigma)
        before = times
    return figures


def scaled_cells(stages, factor):
    """Tap times with the cells' part of every tap scaled by factor about the first tap.

    The ring and the line share one bias, so a ring a little off its locked frequency stretches every
    cell delay alike. Scaling the cells' part by the locked over the measured cell delay gives the taps
    at lock, while each later stage keeps its own delay as run, since the bias does not set it.
    """
    if not stages or next(iter(stages)) != "cells":
        raise MeasureError("the first stage must be the cells")
    if not 0.9 < factor < 1.1:
        raise MeasureError(f"scale factor {factor:.4g} is outside 0.9 to 1.1, so the ring is too far off lock")
    cells = _times("cells", stages["cells"])
    locked = cells[0] + (cells - cells[0]) * factor
    scaled = {"cells": locked}
    for name, times in stages.items():
        if name != "cells":
            scaled[name] = locked + _times(name, times, len(cells)) - cells
    return scaled
