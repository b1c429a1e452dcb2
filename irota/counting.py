"""Divider counts from power-up"""

import numpy as np

from .measure import MeasureError, _edges

SETTLE_CYCLES = 2
PERIODS = 3
COUNT_BITS = 5
RIPPLE = 8

# Cost of starting one deck, in instance input cycles
DECK_START = 10


def power_up_count(bits):
    """The reference divider's count from its state bits c0 to c4, least significant first."""
    bits = list(bits)
    if len(bits) != COUNT_BITS or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"expected {COUNT_BITS} state bits of 0 or 1, got {bits!r}")
    return sum(bit << place for place, bit in enumerate(bits))


def ref_cycles(count, k, settle=SETTLE_CYCLES, margin=2):
    """Input cycles the reference divider needs from a power-up count to its third whole output period."""
    if not 0 <= count < 1 << COUNT_BITS or not 2 <= k < 1 << COUNT_BITS:
        raise MeasureError(f"count {count} or k {k} is outside the {COUNT_BITS}-bit counter")

    # Count down to one, from 31 where the count wraps
    # The first output edge follows input edge count - 1, because the flip-flops take their next state once
    # as the initial conditions are released, before the first input edge.
    first = (count or 1 << COUNT_BITS) - 1

    # Wait a period more for an edge within the settling time, because it is not counted
    if first <= settle:
        first += k
    return first + PERIODS * k + margin


def fb_cycles(m, settle=SETTLE_CYCLES, delay=2, margin=2):
    """Input cycles the feedback divider needs from any power-up state to its third whole output period."""
    if m not in (1, 2, 3):
        raise MeasureError(f"m must be 1, 2 or 3, got {m!r}")

    # Any state of the ripple stages is a phase of the count by eight, and a stray modulo state returns within
    # two of its cycles, so an output edge follows within a period of settling. The output lags its input edge
    # by up to two cycles at 2 GHz.
    return settle + (PERIODS + 1) * RIPPLE * m + delay + margin


def groups(needs, start=DECK_START):
    """Decks [(settings, cycles)] that run every setting for at least its need at the least total cost."""
    if not needs:
        raise MeasureError("no settings to group")
    order = sorted(needs, key=lambda setting: (needs[setting], setting))
    cycles = [needs[setting] for setting in order]
    if any(not isinstance(need, (int, np.integer)) or need < 1 for need in cycles):
        raise MeasureError(f"needs must be whole numbers of cycles, got {needs!r}")

    # Split the settings sorted by need, each deck running as long as its last
    best, cut = [0] + [None] * len(order), [0] * (len(order) + 1)
    for end in range(1, len(order) + 1):
        for begin in range(end):
            cost = best[begin] + (end - begin) * cycles[end - 1] + start
            if best[end] is None or cost < best[end]:
                best[end], cut[end] = cost, begin

    # Follow the cuts back from the last setting
    decks, end = [], len(order)
    while end:
        begin = cut[end]
        decks.append((order[begin:end], cycles[end - 1]))
        end = begin
    return decks[::-1]


def periods(edges, clock, settle):
    """Input edges within each whole output period that starts after settle."""
    edges = _edges("output edges", edges)
    clock = _edges("input edges", clock)
    edges = edges[edges > settle]
    return [int(np.count_nonzero((clock >= begin) & (clock < end))) for begin, end in zip(edges[:-1], edges[1:])]


# Reason of a window too short to judge, which the dividers bench runs again over a longer window
SHORT_WINDOW = "whole output periods"


def ratio_fault(edges, clock, ratio, settle, whole=PERIODS):
    """None when at least whole output periods after settle each hold exactly ratio input edges, else why not."""
    counts = periods(edges, clock, settle)
    if len(counts) < whole:
        return f"{len(counts)} {SHORT_WINDOW}, {whole} needed"
    if any(count != ratio for count in counts):
        return "periods of " + ", ".join(str(count) for count in counts) + " input edges"
    return None
