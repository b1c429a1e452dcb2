"""Random jitter estimate"""

import math
from dataclasses import dataclass

import numpy as np

from .measure import MeasureError, _edges

BOLTZMANN = 1.380649e-23


@dataclass(frozen=True)
class Kicks:
    phases: np.ndarray
    shifts: np.ndarray
    period: float
    residual: float
    edges: int


def _positive(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0:
        raise MeasureError(f"{name} must be a non-empty one-dimensional array")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} holds a NaN or infinite value")
    if np.any(values <= 0):
        raise MeasureError(f"{name} must be positive")
    return values


def _rising(name, values):
    values = _positive(name, values)
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{name} must rise strictly")
    return values


# Impulse sensitivity

def kick_shifts(edges, kicks, settle=1.0, least=1):
    """Phase of each kick within the cycle (rad) and the excess phase it left (rad), from one run's edges.

    edges holds one array of edge times, or several (for example the rising and falling crossings of
    each ring node), each with one edge a cycle. Every set is fitted as t_n = t_s + n T - (a_1 + ... + a_i),
    with its own start t_s but a common period T, where a_i is the advance that kick i left on every edge
    after it. Edges within settle periods after a kick are left out while the ring's amplitude
    recovers. At least least edges of every set must come before the first kick, and least edges
    of every set after every kick. A kick's phase is its time after the last edge of the first set's
    train, as a share of the period. A shift is positive when the edges come earlier.
    """
    several = isinstance(edges, (list, tuple)) and len(edges) > 0 and np.ndim(edges[0]) > 0
    sets = list(edges) if several else [edges]
    sets = [_edges(f"edges {number}", times) for number, times in enumerate(sets)]
    kicks = _edges("kicks", kicks)
    if len(kicks) == 0:
        raise MeasureError("no kicks given")
    if np.any(np.diff(kicks) <= 0):
        raise MeasureError("kick times must rise strictly")

    rows, targets = [], []
    for number, times in enumerate(sets):
        if len(times) < 3:
            raise MeasureError(f"edges {number}: found {len(times)} edges, too few for a fit")
        steps = np.diff(times)
        guess = float(np.median(steps))
        if not guess > 0:
            raise MeasureError(f"edges {number}: edges repeat")
        odd = np.flatnonzero(np.abs(steps / guess - 1) > 0.25)
        if len(odd):
            raise MeasureError(f"edges {number}: the edge at {times[odd[0] + 1]:.6g} s comes "
                               f"{steps[odd[0]] / guess:.2f} periods after the one before, so a crossing is "
                               "missing or extra")
        if kicks[0] < times[0] or kicks[-1] > times[-1]:
            raise MeasureError(f"edges {number}: a kick lies outside the edges of the run")

        # Count the kicks before each edge, and drop the edges still settling
        before = np.searchsorted(kicks, times, side="left")
        latest = np.where(before > 0, kicks[np.maximum(before - 1, 0)], -np.inf)
        keep = times - latest >= settle * guess
        counts = np.bincount(before[keep], minlength=len(kicks) + 1)
        if counts[0] < least:
            raise MeasureError(f"edges {number}: only {counts[0]} edges come before the first kick, need {least}")
        short = np.flatnonzero(counts[1:] < least)
        if len(short):
            kick = int(short[0])
            raise MeasureError(f"edges {number}: kick {kick} at {kicks[kick]:.6g} s is followed by "
                               f"{counts[kick + 1]} settled edges, need {least}, so the run is cut short or the "
                               "kicks are too close")

        # One row for each settled edge: its set's start, its cycle and the kicks before it
        row = np.zeros((int(keep.sum()), len(sets) + 1 + len(kicks)))
        row[:, number] = 1.0
        row[:, len(sets)] = np.arange(len(times))[keep]
        row[:, len(sets) + 1:] = -(before[keep][:, None] > np.arange(len(kicks))[None, :]).astype(float)
        rows.append(row)
        targets.append(times[keep])

    # Fit the edge trains and the advances by least squares
    matrix, target = np.vstack(rows), np.concatenate(targets)
    solution = np.linalg.lstsq(matrix, target, rcond=None)[0]
    start, period, advances = solution[0], solution[len(sets)], solution[len(sets) + 1:]
    residual = float(np.sqrt(np.mean((matrix @ solution - target) ** 2)))

    # Place each kick on the first set's train as it met it
    earlier = np.concatenate(([0.0], np.cumsum(advances)[:-1]))
    phases = 2 * np.pi * np.mod((kicks - (start - earlier)) / period, 1.0)
    return Kicks(phases=phases, shifts=2 * np.pi * advances / period, period=float(period), residual=residual,
                 edges=int(len(target)))


def common_shift(phases, shifts, charges, harmonics=8):
    """The shift (rad) common to every kick, fitted together with a smooth sensitivity.

    The shifts are fitted as q_i (c_0 + sum of a_h cos h phi_i + b_h sin h phi_i) + e up to the given
    harmonic. The kicks must have charges of both signs, which keep e apart from the sensitivity.
    """
    phases = np.asarray(phases, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if phases.ndim != 1 or not phases.shape == shifts.shape == charges.shape:
        raise MeasureError("phases, shifts and charges must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(shifts)) and np.all(np.isfinite(charges))):
        raise MeasureError("NaN or infinite phase, shift or charge")
    if not (np.any(charges > 0) and np.any(charges < 0)):
        raise MeasureError("the kicks need charges of both signs")
    if len(phases) < 2 * harmonics + 4:
        raise MeasureError(f"{len(phases)} kicks are too few for {harmonics} harmonics")
    scaled = charges / np.max(np.abs(charges))
    columns = [scaled] + [scaled * np.cos(h * phases) for h in range(1, harmonics + 1)]
    columns += [scaled * np.sin(h * phases) for h in range(1, harmonics + 1)] + [np.ones(len(phases))]
    return float(np.linalg.lstsq(np.column_stack(columns), shifts, rcond=None)[0][-1])


def isf(shifts, charge, swing_charge):
    """Gamma = delta phi * q_max / delta q, at each kick."""
    charge = np.asarray(charge, dtype=float)
    if np.any(charge == 0) or not swing_charge > 0:
        raise MeasureError("every kick charge must be non-zero and q_max positive")
    return np.asarray(shifts, dtype=float) * swing_charge / charge


def periodic(phases, values, points):
    """Values at points (rad), linearly interpolated around the cycle between the given phases."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or len(phases) < 3:
        raise MeasureError("need at least three phases, each with one value")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("NaN or infinite phase or value")
    wrapped = np.mod(phases, 2 * np.pi)
    order = np.argsort(wrapped)
    wrapped, values = wrapped[order], values[order]
    if np.any(np.diff(wrapped) <= 0):
        raise MeasureError("two values share one phase")
    around = np.concatenate(([wrapped[-1] - 2 * np.pi], wrapped, [wrapped[0] + 2 * np.pi]))
    values = np.concatenate(([values[-1]], values, [values[0]]))
    return np.interp(np.mod(np.asarray(points, dtype=float), 2 * np.pi), around, values)


def cycle(points=720):
    """Uniform phases over one cycle (rad)."""
    return 2 * np.pi * np.arange(points) / points


def rms_and_dc(phases, gamma, points=720):
    """Gamma_rms and Gamma_dc (c0/2) of a function sampled at phases around the cycle."""
    curve = periodic(phases, gamma, cycle(points))
    return float(np.sqrt(np.mean(curve ** 2))), float(np.mean(curve))


def effective(gamma, density):
    """Gamma_eff = Gamma * alpha with alpha = sqrt(S / S_max), and S_max, over bias points spaced evenly in phase.

    In Hajimiri and Lee's cyclostationary form the noise at each bias point is the largest density
    modulated by alpha, and alpha is folded into the sensitivity.
    """
    gamma = np.asarray(gamma, dtype=float)
    density = np.asarray(density, dtype=float)
    if gamma.ndim != 1 or gamma.shape != density.shape or len(gamma) < 3:
        raise MeasureError("need at least three bias points, each with a sensitivity and a density")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise MeasureError("NaN, infinite or negative sensitivity or density")
    largest = float(density.max())
    if not largest > 0:
        raise MeasureError("every density is zero")
    return gamma * np.sqrt(density / largest), largest


# Device noise

def white_and_flicker(frequency, density, exponents=np.arange(0.5, 1.501, 0.005)):
    """White level W (A^2/Hz), flicker level F (A^2/Hz at 1 Hz) and exponent g of S(f) = W + F/f^g.

    W and F are fitted by least squares on the relative error for each exponent in turn, and the
    exponent with the least error is kept. Also returns the worst relative misfit.
    """
    frequency = _rising("frequency", frequency)
    density = _positive("density", density)
    if frequency.shape != density.shape or len(frequency) < 4:
        raise MeasureError("need at least four frequencies, each with a density")
    best = None
    for exponent in exponents:
        rows = np.column_stack([1 / density, frequency ** -exponent / density])
        white, flicker = np.linalg.lstsq(rows, np.ones(len(frequency)), rcond=None)[0]
        flicker = max(float(flicker), 0.0)
        error = (white + flicker * frequency ** -exponent) / density - 1
        score = float(np.sum(error ** 2))
        if white > 0 and (best is None or score < best[0]):
            best = (score, float(white), flicker, float(exponent), float(np.max(np.abs(error))))
    if best is None:
        raise MeasureError("no fit has a positive white level")
    return best[1:]


def gated_density(frequency, white, flicker, exponent, duty):
    """Density of a noise S = W + F/f^g switched on for a share duty of every period, well below the switching rate.

    The white part keeps its share duty of the power, and the slow flicker part passes as its mean,
    so it keeps duty^2.
    """
    if not 0 < duty <= 1:
        raise MeasureError(f"the duty must lie in (0, 1], got {duty}")
    return duty * white + duty ** 2 * flicker / _positive("frequency", frequency) ** exponent


def white_phase_noise(offset, gamma_rms, density, swing_charge, nodes=1):
    """L(df) = nodes * Gamma_rms^2 * (i_n^2/df) / (2 q_max^2 dw^2), dw = 2 pi df, as a ratio per Hz."""
    offset = _positive("offset", offset)
    omega = 2 * np.pi * offset
    return nodes * gamma_rms ** 2 * density / (2 * swing_charge ** 2 * omega ** 2)


def flicker_phase_noise(offset, gamma_dc, flicker, exponent, swing_charge, nodes=1):
    """L(df) = nodes * Gamma_dc^2 * (F/df^g) / (2 q_max^2 dw^2), the 1/f^3 region from c0 = 2 Gamma_dc."""
    offset = _positive("offset", offset)
    omega = 2 * np.pi * offset
    return nodes * gamma_dc ** 2 * (flicker / offset ** exponent) / (2 * swing_charge ** 2 * omega ** 2)


def node_phase_noise(offset, gamma, white, flicker, exponent, swing_charge, nodes=1):
    """White and flicker parts of L(df) from one node, with its noise known at bias points spaced evenly round the cycle.

    gamma is the node's sensitivity at the bias points, and white, flicker and exponent describe its
    noise S = W + F/f^g at each. Each part uses Gamma_eff = Gamma alpha with the noise's own
    modulation alpha, the white part through its rms and the flicker part through its mean at each
    offset.
    """
    offset = _positive("offset", offset)
    weighted, largest = effective(gamma, white)
    white_part = white_phase_noise(offset, np.sqrt(np.mean(weighted ** 2)), largest, swing_charge, nodes)
    densities = np.asarray(flicker, dtype=float)[:, None] * offset[None, :] ** -np.asarray(exponent, dtype=float)[:, None]
    if not np.all(np.isfinite(densities)) or np.any(densities < 0):
        raise MeasureError("NaN, infinite or negative flicker density")
    coherent = np.mean(np.asarray(gamma, dtype=float)[:, None] * np.sqrt(densities), axis=0) ** 2
    flicker_part = nodes * coherent / (2 * swing_charge ** 2 * (2 * np.pi * offset) ** 2)
    return white_part, flicker_part


def tuning_sensitivity(gamma, gains, swing_charge, nodes=1):
    """Frequency change (Hz/V) from a bias net whose gain into a node's current is gains (A/V) at the bias points.

    To first order a slow change of the net moves the frequency by nodes * mean(Gamma g) / (2 pi q_max)
    per volt, with the bias points spaced evenly round the cycle.
    """
    gamma = np.asarray(gamma, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if gamma.ndim != 1 or gamma.shape != gains.shape or len(gamma) < 3:
        raise MeasureError("need at least three bias points, each with a sensitivity and a gain")
    if not (np.all(np.isfinite(gamma)) and np.all(np.isfinite(gains))):
        raise MeasureError("NaN or infinite sensitivity or gain")
    return float(nodes * np.mean(gamma * gains) / (2 * np.pi * swing_charge))


def frequency_phase_noise(offset, density):
    """L(df) = S_f / (2 df^2) of a frequency noise density S_f (Hz^2/Hz)."""
    offset = _positive("offset", offset)
    return np.asarray(density, dtype=float) / (2 * offset ** 2)


def filter_resistor_density(frequency, r, c1, c2, temperature):
    """Voltage noise density on vctrl (V^2/Hz) from 4kTR of the zero resistor, with the pump open.

    The resistor's noise drives the loop C2, R and C1 in series, and vctrl is the drop across C2.
    """
    frequency = _positive("frequency", frequency)
    s = 2j * np.pi * frequency
    share = (1 / (s * c2)) / (r + 1 / (s * c1) + 1 / (s * c2))
    return 4 * BOLTZMANN * (temperature + 273.15) * r * np.abs(share) ** 2


# Loop shaping

def closed_loop(open_loop):
    """1/(1 + L), which passes the ring's own noise, and L/(1 + L), which passes the noise at the PFD."""
    open_loop = np.asarray(open_loop, dtype=complex)
    if not np.all(np.isfinite(open_loop)):
        raise MeasureError("NaN or infinite loop gain")
    return 1 / (1 + open_loop), open_loop / (1 + open_loop)


def pump_phase_noise(density, pump_gain, period, carrier, lowpass):
    """L(df) at the ring from a pump current noise density (A^2/Hz) at the PFD.

    The pump gives pump_gain (A) of charge per second of phase error each comparison period, so its
    noise stands for a timing error density S_i (T/G)^2 at the PFD, which the loop passes by L/(1+L).
    """
    timing = np.asarray(density, dtype=float) * (period / pump_gain) ** 2
    return (2 * np.pi * carrier) ** 2 * timing * np.abs(np.asarray(lowpass)) ** 2 / 2


# Integration

def dbc(level):
    return 10 * np.log10(level)


def integrated_jitter(offsets, level, carrier, low, high):
    """rms jitter (s) = sqrt(2 * integral of L(f) from low to high) / (2 pi f_carrier).

    L is taken as a power law between its offsets, which integrates a flat or sloped segment exactly.
    """
    offsets = _rising("offsets", offsets)
    level = _positive("phase noise", level)
    if offsets.shape != level.shape:
        raise MeasureError("offsets and phase noise must be of equal length")
    if not offsets[0] <= low < high <= offsets[-1]:
        raise MeasureError(f"the band {low:.3g} to {high:.3g} Hz is not inside the offsets "
                           f"{offsets[0]:.3g} to {offsets[-1]:.3g} Hz")

    # Cut the curve at the band's ends
    logs = np.log(offsets)
    ends = np.log([low, high])
    inside = (logs > ends[0]) & (logs < ends[1])
    points = np.concatenate(([ends[0]], logs[inside], [ends[1]]))
    values = np.interp(points, logs, np.log(level))

    # Sum exact power-law segments
    total = 0.0
    for (x1, y1), (x2, y2) in zip(zip(points, values), zip(points[1:], values[1:])):
        slope = (y2 - y1) / (x2 - x1)
        f1, l1 = math.exp(x1), math.exp(y1)
        if abs(slope + 1) < 1e-9:
            total += l1 * f1 * (x2 - x1)
        else:
            total += l1 * f1 / (slope + 1) * (math.exp((slope + 1) * (x2 - x1)) - 1)
    return math.sqrt(2 * total) / (2 * math.pi * carrier)
