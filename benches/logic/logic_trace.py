"""Outputs of irota_ctrl cycle by cycle"""

from collections import namedtuple

PRESET_CYCLES = 256
SETTLE_CYCLES = 64

# Fields of logic_top's packed outputs, least significant first
FIELDS = (("cfg_err", 1), ("cal_fail", 1), ("lost", 1), ("locked", 1), ("busy", 1), ("pump_en", 1),
          ("preset", 1), ("band", 3), ("m", 2), ("k", 5))
WIDTH = sum(width for _, width in FIELDS)

Outputs = namedtuple("Outputs", [name for name, _ in FIELDS])
RESET = Outputs(cfg_err=0, cal_fail=0, lost=0, locked=0, busy=0, pump_en=0, preset=1, band=0, m=1, k=8)


def decode(word):
    """Outputs from the packed word {k, m, band, preset, pump_en, busy, locked, lost, cal_fail, cfg_err}."""
    if isinstance(word, bool) or not isinstance(word, int) or not 0 <= word < 1 << WIDTH:
        raise ValueError(f"expected a {WIDTH}-bit word, got {word!r}")
    values = {}
    for name, width in FIELDS:
        values[name] = word & ((1 << width) - 1)
        word >>= width
    return Outputs(**values)


def window(k):
    """clk cycles of one count window."""
    if isinstance(k, bool) or not isinstance(k, int) or not 4 <= k <= 20:
        raise ValueError(f"k must be a whole number from 4 to 20, got {k!r}")
    return 32 * k


def rises(trace, name, since=0):
    """Cycles at which a field goes from zero to non-zero, from cycle since on."""
    values = [getattr(out, name) for out in trace[since:]]
    return [since + index for index in range(1, len(values)) if values[index] and not values[index - 1]]


def ever(trace, name, since=0):
    return any(getattr(out, name) for out in trace[since:])


def overlaps(trace):
    """Cycles with pump_en high while preset is high in that cycle or the one before."""
    return sum(1 for index, out in enumerate(trace)
               if out.pump_en and (out.preset or index and trace[index - 1].preset))


def trials(trace, k):
    """Band trials of the search: runs of one band, past each preset hold, that last a settle and a window.

    A trial holds its band for exactly a settle and a window while busy and preset are high, and the next
    trial always moves the band. The preset hold is left out, since it may last longer than a short trial.
    """
    least = SETTLE_CYCLES + window(k)
    found, band, length, held = 0, None, 0, 0
    for out in list(trace) + [None]:
        searching = out is not None and out.busy and out.preset
        held = held + 1 if searching else 0
        now = out.band if searching and held > PRESET_CYCLES else None
        if now is not None and now == band:
            length += 1
            continue
        if band is not None and length >= least:
            found += 1
        band, length = now, 1
    return found
