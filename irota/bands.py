"""Band table figures"""

import math

# Crossings and model headers, for the benches that take them from here
from .corners import CROSSINGS, PASSIVES, header  # noqa: F401


class BandError(ValueError):
    """A band table is incomplete, out of order or holds a value that is not a frequency."""


def check(table):
    """The table {(band, vctrl): MHz} as a list of bands, each a sorted list of (vctrl, MHz)."""
    if not table:
        raise BandError("the band table is empty")
    bands = {}
    for key, mhz in table.items():
        try:
            band, vctrl = key
            band, vctrl, mhz = int(band), float(vctrl), float(mhz)
        except (TypeError, ValueError):
            raise BandError(f"entry {key!r}: {mhz!r} is not (band, vctrl): MHz") from None
        if not (math.isfinite(vctrl) and math.isfinite(mhz)) or mhz <= 0:
            raise BandError(f"band {band} at {vctrl} V: {mhz} MHz is not a frequency")
        bands.setdefault(band, []).append((vctrl, mhz))
    if sorted(bands) != list(range(len(bands))):
        raise BandError(f"bands {sorted(bands)} are not numbered 0 to {len(bands) - 1}")
    points = sorted(v for v, _ in bands[0])
    if len(points) < 2 or len(set(points)) != len(points):
        raise BandError(f"band 0 needs two or more distinct control voltages, has {points}")
    rows = []
    for band in range(len(bands)):
        row = sorted(bands[band])
        if [v for v, _ in row] != points:
            raise BandError(f"band {band} is measured at {[v for v, _ in row]} V, band 0 at {points} V")
        if any(b[1] <= a[1] for a, b in zip(row, row[1:])):
            raise BandError(f"band {band} does not rise with vctrl: {row}")
        if rows and row[0][1] <= rows[-1][0][1]:
            raise BandError(f"band {band} starts at {row[0][1]} MHz, not above band {band - 1}")
        rows.append(row)
    return rows


def floor(table):
    """Lowest frequency of band 0."""
    return check(table)[0][0][1]


def ceiling(table):
    """Highest frequency of the last band."""
    return check(table)[-1][-1][1]


def span(table):
    """Ceiling over floor."""
    rows = check(table)
    return rows[-1][-1][1] / rows[0][0][1]


def fine_ranges(table):
    """Each band's highest over its lowest frequency."""
    return [row[-1][1] / row[0][1] for row in check(table)]


def overlaps(table):
    """Overlap of each band with the next, in percent of the upper band's lowest frequency."""
    rows = check(table)
    if len(rows) < 2:
        raise BandError("overlap needs two or more bands")
    return [100 * (low[-1][1] - high[0][1]) / high[0][1] for low, high in zip(rows, rows[1:])]


def worst_overlap(table):
    return min(overlaps(table))


def c_volts(table, band=0):
    """I0/Gm from a straight line through the ends of one band: f(v) proportional to c + v."""
    row = check(table)[band]
    (v_low, f_low), (v_high, f_high) = row[0], row[-1]
    return f_low * (v_high - v_low) / (f_high - f_low) - v_low


def alphas(table, at=None):
    """Each band's (1/f)·df/dvctrl at its lowest control voltage (or at), from a parabola through three points."""
    result = []
    for row in check(table):
        if len(row) < 3:
            raise BandError("alpha needs three control voltages a band")
        volts = [v for v, _ in row[:3]]
        hertz = [f for _, f in row[:3]]
        where = volts[0] if at is None else at
        # Fit the parabola through the three lowest points by Lagrange's form
        value = slope = 0.0
        for i in range(3):
            others = [volts[j] for j in range(3) if j != i]
            scale = hertz[i] / ((volts[i] - others[0]) * (volts[i] - others[1]))
            value += scale * (where - others[0]) * (where - others[1])
            slope += scale * ((where - others[0]) + (where - others[1]))
        result.append(slope / value)
    return result
