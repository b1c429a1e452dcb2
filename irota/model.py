"""Sampled loop model"""

import json
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

REFERENCE = 312.5e6
SETTINGS = tuple(range(4, 21))
BANDS = 8
RING_LOW, RING_HIGH = 312.5e6, 625e6

# Sequencer timing in clk cycles (clk is the reference over four)
PRESET_CYCLES = 256
SETTLE_CYCLES = 64
WINDOW_CYCLES_PER_K = 32

# cal_fail limit of the band search: half the largest measured band step at the preset voltage plus 3%.
# The model bench measured 1.246 between bands 0 and 1 at ff_cold, and irota_ctrl holds the same value.
CAL_LIMIT_PERMILLE = 153

# Lock definition: the last 40 comparison periods within 0.1% in frequency and 1% of the period in phase
LOCK_PERIODS = 40
LOCK_FREQUENCY = 1e-3
LOCK_PHASE = 1e-2

# Pump slopes are fitted where the reset overlap no longer shapes the charge
SLOPE_LAG = 0.2e-9

# Starting phase errors of the lock-time runs, as shares of a comparison period
START_PHASES = (0.0, 0.25, 0.5, 0.75)


class ParameterError(ValueError):
    """Model parameters are missing, garbled or outside what the model can use."""


def setting(k):
    """The feedback multiplier m for reference divider k: the smallest that keeps the ring within 312.5 to 625 MHz."""
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or not 4 <= k <= 20:
        raise ParameterError(f"k must be a whole number from 4 to 20, got {k!r}")
    for m in (1, 2, 3):
        if RING_LOW <= REFERENCE * 8 * m / k <= RING_HIGH:
            return m
    raise ParameterError(f"no m keeps the ring within range at k = {k}")


def cal_limit(m):
    """Largest window count difference from 128m that the band search accepts."""
    return 128 * m * CAL_LIMIT_PERMILLE // 1000


# Checked parameter readers

def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise ParameterError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    if positive and value <= 0:
        raise ParameterError(f"{name} must be positive, got {value:g}")
    return value


def _numbers(values, name, count=None, positive=False):
    if not isinstance(values, (list, tuple, np.ndarray)):
        raise ParameterError(f"{name} must be a list of numbers")
    found = tuple(_number(value, f"{name}[{index}]", positive) for index, value in enumerate(values))
    if count is not None and len(found) != count:
        raise ParameterError(f"{name} holds {len(found)} values, need {count}")
    return found


def _ascending(values, name, least=2):
    if len(values) < least:
        raise ParameterError(f"{name} holds {len(values)} points, need {least}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise ParameterError(f"{name} must rise strictly")
    return values


def _field(data, key, where):
    if not isinstance(data, dict):
        raise ParameterError(f"{where} must be a table")
    if key not in data:
        raise ParameterError(f"{where} has no {key!r}")
    return data[key]


def pchip(x, y):
    """Slopes of the shape-preserving cubic through (x, y) (Fritsch and Carlson)."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    if len(x) == 2:
        return np.full(2, delta[0])
    for i in range(1, len(x) - 1):
        if delta[i - 1] * delta[i] > 0:
            w1, w2 = 2 * h[i] + h[i - 1], h[i] + 2 * h[i - 1]
            slopes[i] = (w1 + w2) / (w1 / delta[i - 1] + w2 / delta[i])
    for end, inner, step in ((0, 1, 0), (-1, -2, -1)):
        d0, d1 = delta[step], delta[step + (1 if end == 0 else -1)]
        h0, h1 = h[step], h[step + (1 if end == 0 else -1)]
        slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
        if slope * d0 <= 0:
            slope = 0.0
        elif d0 * d1 < 0 and abs(slope) > abs(3 * d0):
            slope = 3 * d0
        slopes[end] = slope
    return slopes


def hermite(x, y, slopes, point):
    """Value and slope of the piecewise cubic at point, held flat beyond the end points."""
    if point <= x[0]:
        return float(y[0]), 0.0
    if point >= x[-1]:
        return float(y[-1]), 0.0
    i = int(np.searchsorted(x, point)) - 1
    h = x[i + 1] - x[i]
    t = (point - x[i]) / h
    h00, h10, h01, h11 = 2 * t ** 3 - 3 * t ** 2 + 1, t ** 3 - 2 * t ** 2 + t, -2 * t ** 3 + 3 * t ** 2, t ** 3 - t ** 2
    value = h00 * y[i] + h10 * h * slopes[i] + h01 * y[i + 1] + h11 * h * slopes[i + 1]
    d00, d10, d01, d11 = 6 * t ** 2 - 6 * t, 3 * t ** 2 - 4 * t + 1, -6 * t ** 2 + 6 * t, 3 * t ** 2 - 2 * t
    slope = (d00 * y[i] + d01 * y[i + 1]) / h + d10 * slopes[i] + d11 * slopes[i + 1]
    return float(value), float(slope)


@dataclass(frozen=True)
class Ring:
    """Measured ring frequency f(vctrl, band), a shape-preserving cubic in vctrl for each band."""

    vctrl: tuple
    hz: dict

    def __post_init__(self):
        object.__setattr__(self, "_x", np.asarray(self.vctrl, float))
        object.__setattr__(self, "_curves", {band: (np.asarray(hz, float), pchip(self.vctrl, hz))
                                             for band, hz in self.hz.items()})

    def _band(self, band):
        if band not in self.hz:
            raise ParameterError(f"the ring table holds no band {band}; it holds {sorted(self.hz)}")
        return self.hz[band]

    def curve(self, band, vctrl):
        """Frequency (Hz) and its slope (Hz/V) in band at vctrl."""
        self._band(band)
        return hermite(self._x, *self._curves[band], vctrl)

    def frequency(self, band, vctrl):
        return self.curve(band, vctrl)[0]

    def gain(self, band, vctrl):
        """df/dvctrl in Hz/V."""
        return self.curve(band, vctrl)[1]

    def solve(self, band, target):
        """vctrl at which band runs at target, or None when the band cannot reach it."""
        hz = self._band(band)
        if not min(hz) <= target <= max(hz):
            return None
        low, high = self.vctrl[0], self.vctrl[-1]
        for _ in range(60):
            middle = (low + high) / 2
            if self.frequency(band, middle) < target:
                low = middle
            else:
                high = middle
        return (low + high) / 2


@dataclass(frozen=True)
class Pump:
    """Pump currents over vctrl and its net charge a comparison against phase error.

    The up and down currents are the slopes of the measured charge curve, scaled by code and by the
    static currents' change with vctrl. What the curve holds beyond those pulses (the charge of the
    reset overlap and of the switches) is the residual, added at each reset.
    """

    vctrl: tuple
    up: tuple
    down: tuple
    sweep_code: int
    code: int
    at: float
    lag: tuple
    charge: tuple

    def __post_init__(self):
        lag, charge = np.array(self.lag), np.array(self.charge)
        late, early = lag >= SLOPE_LAG, lag <= -SLOPE_LAG
        if late.sum() < 2 or early.sum() < 2:
            raise ParameterError(f"the charge curve needs two lags beyond +-{SLOPE_LAG:g} s on each side")
        up_slope = float(np.polyfit(lag[late], charge[late], 1)[0])
        down_slope = float(np.polyfit(lag[early], charge[early], 1)[0])
        if up_slope <= 0 or down_slope <= 0:
            raise ParameterError("the charge curve must rise with phase error on both sides")
        pulse = up_slope * np.maximum(lag, 0) + down_slope * np.minimum(lag, 0)
        object.__setattr__(self, "up_slope", up_slope)
        object.__setattr__(self, "down_slope", down_slope)
        object.__setattr__(self, "_residual", charge - pulse)
        object.__setattr__(self, "_up_at", float(np.interp(self.at, self.vctrl, self.up)))
        object.__setattr__(self, "_down_at", float(np.interp(self.at, self.vctrl, self.down)))

    def currents(self, k, vctrl):
        """Up and down currents (A, both positive) at code k and vctrl."""
        scale = k / self.code
        up = self.up_slope * scale * float(np.interp(vctrl, self.vctrl, self.up)) / self._up_at
        down = self.down_slope * scale * float(np.interp(vctrl, self.vctrl, self.down)) / self._down_at
        return up, down

    def residual(self, k, vctrl, lag):
        """Charge a comparison beyond its pulses, at code k, vctrl and the comparison's phase error."""
        up, down = self.currents(k, vctrl)
        share = (up + down) / (self.up_slope + self.down_slope) / (k / self.code)
        return float(np.interp(lag, self.lag, self._residual)) * (k / self.code) * share

    def net_charge(self, k, vctrl, lag):
        """Net charge into vctrl over one comparison with phase error lag (positive when fb lags)."""
        up, down = self.currents(k, vctrl)
        return up * max(lag, 0.0) + down * min(lag, 0.0) + self.residual(k, vctrl, lag)

    def static_error(self, k, vctrl):
        """Phase error at which a comparison's net charge is zero."""
        low, high = self.lag[0], self.lag[-1]
        if self.net_charge(k, vctrl, low) > 0 or self.net_charge(k, vctrl, high) < 0:
            raise ParameterError("the pump's net charge does not cross zero within the measured lags")
        for _ in range(60):
            middle = (low + high) / 2
            if self.net_charge(k, vctrl, middle) < 0:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def gain(self, k, vctrl):
        """Charge per second of phase error around the static error, the pump's small-signal gain (A)."""
        error = self.static_error(k, vctrl)
        step = 20e-12
        return (self.net_charge(k, vctrl, error + step) - self.net_charge(k, vctrl, error - step)) / (2 * step)


@dataclass(frozen=True)
class Filter:
    """Series R and C1 in shunt with C2 on vctrl."""

    r: float
    c1: float
    c2: float

    @property
    def total(self):
        return self.c1 + self.c2

    @property
    def pole_time(self):
        """Time constant of the charge sharing between C2 and C1 through R."""
        return self.r * self.c1 * self.c2 / self.total


@dataclass(frozen=True)
class Parameters:
    corner: str
    vdd: float
    reference: float
    vpre: float
    ring: Ring
    pump: Pump
    filter: Filter
    bias_poles: dict
    reference_delay: float
    feedback_delay: float

    @classmethod
    def from_dict(cls, data):
        """Parameters from the model bench's record; ParameterError names the first missing or bad entry."""
        corner = _field(data, "corner", "parameters")
        if not isinstance(corner, str) or not corner:
            raise ParameterError("corner must be a name")
        vdd = _number(_field(data, "vdd", "parameters"), "vdd", positive=True)
        reference = _number(_field(data, "reference_hz", "parameters"), "reference_hz", positive=True)
        vpre = _number(_field(data, "vpre", "parameters"), "vpre", positive=True)

        # Ring table, every band or the bands named
        ring = _field(data, "ring", "parameters")
        vctrl = _ascending(_numbers(_field(ring, "vctrl", "ring"), "ring.vctrl"), "ring.vctrl")
        rows = _field(ring, "hz", "ring")
        bands = ring.get("bands", list(range(BANDS)))
        bands = [int(_number(band, "ring.bands")) for band in bands] if isinstance(bands, list) else None
        if not bands or not isinstance(rows, list) or len(rows) != len(bands):
            raise ParameterError("ring.hz must hold one row for each band")
        hz = {}
        for band, row in zip(bands, rows):
            hz[band] = _ascending(_numbers(row, f"ring.hz[{band}]", len(vctrl), positive=True), f"ring.hz[{band}]")

        # Pump sweep and charge curve
        pump = _field(data, "pump", "parameters")
        pump_vctrl = _ascending(_numbers(_field(pump, "vctrl", "pump"), "pump.vctrl"), "pump.vctrl")
        up = _numbers(_field(pump, "up", "pump"), "pump.up", len(pump_vctrl), positive=True)
        down = _numbers(_field(pump, "down", "pump"), "pump.down", len(pump_vctrl), positive=True)
        sweep_code = int(_number(_field(pump, "code", "pump"), "pump.code", positive=True))
        charge = _field(data, "charge", "parameters")
        lag = _ascending(_numbers(_field(charge, "lag", "charge"), "charge.lag"), "charge.lag", least=5)
        charges = _numbers(_field(charge, "charge", "charge"), "charge.charge", len(lag))
        code = int(_number(_field(charge, "code", "charge"), "charge.code", positive=True))
        at = _number(_field(charge, "vctrl", "charge"), "charge.vctrl", positive=True)

        # Filter, bias poles and divider delays
        filter_ = _field(data, "filter", "parameters")
        loop_filter = Filter(*(_number(_field(filter_, key, "filter"), f"filter.{key}", positive=True)
                               for key in ("r", "c1", "c2")))
        bias = _field(data, "bias", "parameters")
        poles = _numbers(_field(bias, "pole_hz", "bias"), "bias.pole_hz", positive=True)
        pole_bands = bias.get("bands", bands if len(poles) == len(bands) else list(range(BANDS)))
        if len(pole_bands) != len(poles):
            raise ParameterError("bias.pole_hz must hold one pole for each band")
        dividers = _field(data, "dividers", "parameters")
        delays = [_number(_field(dividers, key, "dividers"), f"dividers.{key}") for key in ("reference", "feedback")]
        if any(delay < 0 for delay in delays):
            raise ParameterError("divider delays must not be negative")

        return cls(corner=corner, vdd=vdd, reference=reference, vpre=vpre, ring=Ring(vctrl, hz),
                   pump=Pump(pump_vctrl, up, down, sweep_code, code, at, lag, charges), filter=loop_filter,
                   bias_poles={int(band): pole for band, pole in zip(pole_bands, poles)},
                   reference_delay=delays[0], feedback_delay=delays[1])

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ParameterError(f"no parameter file {path}") from None
        except (OSError, ValueError) as error:
            raise ParameterError(f"{path}: {error}") from None
        return cls.from_dict(data)

    def scaled(self, factor, bands=None):
        """A copy whose ring runs factor times as fast, in every band or in the bands given."""
        factor = _number(factor, "factor", positive=True)
        chosen = self.ring.hz.keys() if bands is None else bands
        hz = {band: tuple(f * factor for f in row) if band in chosen else row for band, row in self.ring.hz.items()}
        return replace(self, ring=Ring(self.ring.vctrl, hz))

    def bias_time(self, band):
        """Time constant of the bias lag from vctrl to the ring frequency in a band."""
        if band not in self.bias_poles:
            raise ParameterError(f"no bias pole for band {band}")
        return 1 / (2 * math.pi * self.bias_poles[band])


# Band search, as the sequencer runs it at the preset voltage

def window_count(parameters, k, band):
    """fb8 cycles that the sequencer counts in one window with the ring in band at the preset voltage."""
    window = WINDOW_CYCLES_PER_K * k * 4 / parameters.reference
    return int(math.floor(parameters.ring.frequency(band, parameters.vpre) * window / 8 + 0.5))


def search_band(parameters, k):
    """(band, count, passed) of the successive-approximation search that the sequencer runs."""
    m = setting(k)
    target = 128 * m
    band, low, high = 0, None, None
    for bit in (4, 2, 1):
        count = window_count(parameters, k, band | bit)
        if count <= target:
            band, low = band | bit, count
        else:
            high = count
    if low is None:
        low = window_count(parameters, k, 0)
    count = low
    if high is not None and band < BANDS - 1 and abs(high - target) < abs(low - target):
        band, count = band + 1, high
    passed = count > 0 and abs(count - target) <= cal_limit(m)
    return band, count, passed


# Linearised sampled loop

def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    matrix = np.asarray(matrix, float)
    norm = np.abs(matrix).sum(axis=1).max()
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 18):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def state_matrices(loop_filter, bias_time, alpha, period):
    """Discrete state step of filter, bias lag and ring phase over one comparison period.

    States: vctrl, the C1 node, the bias-lagged control and the feedback edges' advance (s). A charge
    q at a comparison adds q/C2 to vctrl, and x[n+1] = phi (x[n] + b q[n]).
    """
    r, c1, c2 = loop_filter.r, loop_filter.c1, loop_filter.c2
    a = np.array([[-1 / (r * c2), 1 / (r * c2), 0, 0],
                  [1 / (r * c1), -1 / (r * c1), 0, 0],
                  [1 / bias_time, 0, -1 / bias_time, 0],
                  [0, 0, alpha, 0]])
    b = np.array([1 / c2, 0, 0, 0])
    return expm(a * period), b


def loop_gain(parameters, k, band, vctrl, frequencies):
    """Open-loop gain L(z) of the sampled loop at z = exp(j 2 pi f T), linearised at vctrl in band."""
    period = k / parameters.reference
    alpha = parameters.ring.gain(band, vctrl) / parameters.ring.frequency(band, vctrl)
    gain = parameters.pump.gain(k, vctrl)
    phi, b = state_matrices(parameters.filter, parameters.bias_time(band), alpha, period)
    output = np.array([0, 0, 0, 1.0])
    gains = []
    for frequency in np.atleast_1d(frequencies):
        z = np.exp(2j * math.pi * frequency * period)
        gains.append(gain * output @ np.linalg.solve(z * np.eye(4) - phi, phi @ b))
    return np.array(gains)


@dataclass(frozen=True)
class Margins:
    phase_margin: float
    crossover: float
    bandwidth: float


def margins(parameters, k, band, vctrl, points_per_decade=200):
    """Phase margin at the unity-gain crossover and the closed loop's 3 dB bandwidth."""
    comparison = parameters.reference / k
    decades = math.log10(comparison / 2 / 1e3)
    frequencies = np.logspace(3, math.log10(comparison / 2), int(decades * points_per_decade) + 1)
    gains = loop_gain(parameters, k, band, vctrl, frequencies)
    magnitude = np.abs(gains)
    if magnitude[0] <= 1 or magnitude[-1] >= 1:
        raise ParameterError(f"k = {k}: the loop gain does not cross unity below half the comparison rate")
    cross = int(np.flatnonzero(magnitude < 1)[0])
    share = math.log(magnitude[cross - 1]) / (math.log(magnitude[cross - 1]) - math.log(magnitude[cross]))
    crossover = frequencies[cross - 1] * (frequencies[cross] / frequencies[cross - 1]) ** share
    gain = loop_gain(parameters, k, band, vctrl, [crossover])[0]
    phase_margin = 180 + math.degrees(np.angle(gain))
    if phase_margin > 180:
        phase_margin -= 360

    # Closed-loop response from reference phase to feedback phase
    closed = np.abs(gains / (1 + gains))
    below = np.flatnonzero(closed < 1 / math.sqrt(2))
    if len(below) == 0 or below[0] == 0:
        raise ParameterError(f"k = {k}: the closed loop does not fall 3 dB below half the comparison rate")
    index = below[0]
    level = 1 / math.sqrt(2)
    share = (closed[index - 1] - level) / (closed[index - 1] - closed[index])
    bandwidth = frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** share
    return Margins(phase_margin=float(phase_margin), crossover=float(crossover), bandwidth=float(bandwidth))


# Time runs: filter, bias lag and ring phase between events, then the PFD's events

class Loop:
    """The analog loop from the PFD to the feedback divider, advanced in time between events.

    Between two events the pump current is constant, so vctrl, the C1 node and the bias-lagged control
    follow their exact solution, and the ring's phase is that of its table linearised at the interval's
    start. Events are the divided reference and feedback edges at the PFD, the PFD's reset, and (when
    asked) fb8's level changes.
    """

    def __init__(self, parameters, phase=0.0, vctrl=None, node=None, track_fb8=True):
        self.parameters = parameters
        self.time = 0.0
        self.vctrl = parameters.vpre if vctrl is None else float(vctrl)
        self.node = self.vctrl if node is None else float(node)
        self.lagged = self.vctrl
        self.cycles = 0.0
        self.scale = 1.0
        self.up = self.down = False
        self.set_at = None
        self.track_fb8 = track_fb8
        self.phase = float(phase)
        self.period = None
        self.next_reference = None
        self.next_feedback_cycle = None
        self.pending_feedback = []
        self.next_fb8_cycle = 4.0
        self.fb8 = 0
        self.references = []
        self.feedbacks = []
        self.ring_hz = 0.0

    # Ring frequency and its slope at the bias-lagged control
    def _ring(self, band, lagged):
        frequency, slope = self.parameters.ring.curve(band, lagged)
        return self.scale * frequency, self.scale * slope

    def scale_ring(self, factor):
        self.scale *= _number(factor, "factor", positive=True)

    def align(self, reference, lag, k, m, band):
        """Put the first divided reference edge at reference and the first feedback edge lag after it."""
        self.period = k / self.parameters.reference
        self.next_reference = reference
        frequency = self._ring(band, self.lagged)[0]
        self.cycles = 8 * m - (reference + lag - self.parameters.feedback_delay) * frequency
        self.next_feedback_cycle = 8 * m
        self.next_fb8_cycle = self.cycles + 4

    def _solution(self, current, preset, band):
        """Closed-form trajectory over the next interval: a function of time from the interval's start."""
        parameters = self.parameters
        loop_filter = parameters.filter
        c1, c2, total = loop_filter.c1, loop_filter.c2, loop_filter.total
        tau2 = loop_filter.pole_time
        taub = parameters.bias_time(band)
        if abs(taub - tau2) < 1e-6 * tau2:
            taub *= 1 + 1e-5
        v0, u0, w0 = self.vctrl, self.node, self.lagged
        if preset:
            v0 = u0 = parameters.vpre
            current = 0.0

        # vctrl = a + b t + c exp(-t/tau2) from the charge mean and the C2-C1 difference
        mean = (c2 * v0 + c1 * u0) / total
        settled = current * tau2 / c2
        a = mean + c1 / total * settled
        b = current / total
        c = c1 / total * (v0 - u0 - settled)
        kappa = 1 / (1 - taub / tau2)
        start = w0 - (a - b * taub + c * kappa)
        frequency, slope = self._ring(band, w0)

        def at(t):
            decay2, decayb = math.exp(-t / tau2), math.exp(-t / taub)
            difference = settled + (v0 - u0 - settled) * decay2
            level = mean + current * t / total
            vctrl = level + c1 / total * difference
            node = level - c2 / total * difference
            lagged = a + b * (t - taub) + c * kappa * decay2 + start * decayb
            area = a * t + b * (t * t / 2 - taub * t) + c * kappa * tau2 * (1 - decay2) + start * taub * (1 - decayb)
            cycles = frequency * t + slope * (area - w0 * t)
            rate = frequency + slope * (lagged - w0)
            return vctrl, node, lagged, cycles, rate

        return at

    def _crossing(self, at, target, limit):
        """Time within [0, limit] at which the ring's cycle count grows by target, or None."""
        if at(limit)[3] < target:
            return None
        low, high = 0.0, limit
        t = min(limit, max(0.0, target / max(at(0.0)[4], 1.0)))
        for _ in range(60):
            _, _, _, cycles, rate = at(t)
            if abs(cycles - target) < 1e-9 or high - low < 1e-16:
                break
            if cycles < target:
                low = t
            else:
                high = t
            candidate = t + (target - cycles) / rate if rate > 0 else low
            t = candidate if low < candidate < high else (low + high) / 2
        return t

    def advance(self, until, k, m, band, preset, pump):
        """Advance to until with the inputs held; returns fb8's level changes [(time, level), ...]."""
        parameters = self.parameters
        period = k / parameters.reference
        if self.period is None:
            self.next_reference = self.phase * period + parameters.reference_delay
            self.next_feedback_cycle = 8 * m
        self.period = period
        enabled = pump and not preset
        if not enabled:
            self.up = self.down = False
            self.set_at = None
        changes = []

        # Cut long quiet stretches, so the ring's table is linearised over a small move of the lagged control
        longest = period / 4

        while self.time < until:
            up_current, down_current = parameters.pump.currents(k, self.vctrl) if enabled else (0.0, 0.0)
            current = up_current * self.up - down_current * self.down
            at = self._solution(current, preset, band)

            # Find the first event of the interval
            span = min(until, self.next_reference, *(self.pending_feedback or [until])) - self.time
            span = min(span, longest)
            base = self.cycles
            event, length = None, span
            feedback = self._crossing(at, self.next_feedback_cycle - base, length)
            if feedback is not None:
                event, length = "feedback", feedback
            if self.track_fb8:
                toggle = self._crossing(at, self.next_fb8_cycle - base, length)
                if toggle is not None and toggle < length:
                    event, length = "fb8", toggle
            if event is None:
                end = self.time + length
                if self.pending_feedback and abs(end - self.pending_feedback[0]) < 1e-18:
                    event = "feedback_edge"
                elif abs(end - self.next_reference) < 1e-18:
                    event = "reference"

            # Move to it
            vctrl, node, lagged, cycles, _ = at(length)
            self.vctrl, self.node, self.lagged = (parameters.vpre,) * 2 + (lagged,) if preset else (vctrl, node, lagged)
            self.cycles = base + cycles
            self.time += length
            self.ring_hz = self._ring(band, self.lagged)[0]

            # Act on it
            if event == "feedback":
                self.cycles = self.next_feedback_cycle
                self.next_feedback_cycle += 8 * m
                self.pending_feedback.append(self.time + parameters.feedback_delay)
            elif event == "fb8":
                self.cycles = self.next_fb8_cycle
                self.next_fb8_cycle += 4
                self.fb8 = 1 - self.fb8
                changes.append((self.time, self.fb8))
            elif event == "feedback_edge":
                self.pending_feedback.pop(0)
                self.feedbacks.append(self.time)
                if enabled:
                    self._edge("down", k)
            elif event == "reference":
                self.references.append((self.time, self.cycles))
                self.next_reference += period
                if enabled:
                    self._edge("up", k)
        return changes

    def _edge(self, side, k):
        """A PFD input edge: set its latch, and reset both with the residual charge when both are set."""
        if side == "up":
            self.up = True
        else:
            self.down = True
        if self.set_at is None:
            self.set_at = (side, self.time)
        if self.up and self.down:
            first, start = self.set_at
            lag = (self.time - start) * (1 if first == "up" else -1)
            charge = self.parameters.pump.residual(k, self.vctrl, lag)
            self.vctrl += charge / self.parameters.filter.c2
            self.up = self.down = False
            self.set_at = None


def lock_time(references, feedbacks, target, period, since, window=LOCK_PERIODS):
    """Start of the final run of good comparison periods after since, or None if fewer than window are good.

    references holds (time, ring cycles) at each divided reference edge. A period is good when the ring's
    mean frequency over it is within 0.1% of target and the nearest feedback edge is within 1% of the
    period from its reference edge.
    """
    references = [(time, cycles) for time, cycles in references if time >= since]
    feedbacks = np.asarray(feedbacks, float)
    if len(references) < window + 1 or len(feedbacks) == 0:
        return None
    good_since = None
    streak = 0
    for (start, first), (stop, last) in zip(references, references[1:]):
        frequency = (last - first) / (stop - start)
        nearest = feedbacks[np.argmin(np.abs(feedbacks - start))]
        good = abs(frequency / target - 1) <= LOCK_FREQUENCY and abs(nearest - start) < LOCK_PHASE * period
        if good:
            streak += 1
            if good_since is None:
                good_since = start
        else:
            streak, good_since = 0, None
    return good_since if streak >= window else None


@dataclass(frozen=True)
class Setting:
    k: int
    m: int
    band: int
    count: int
    searched: bool
    vctrl: float | None
    alpha: float | None
    margins: Margins | None
    lock_time: float | None

    @property
    def locked(self):
        return self.searched and self.lock_time is not None


def settle(parameters, k, band, phase, horizon=None):
    """Lock time of a closed loop started at the preset voltage in band with a phase error, or None."""
    m = setting(k)
    period = k / parameters.reference
    target = parameters.reference * 8 * m / k
    horizon = horizon or 8 * 128 * period
    hold = max(LOCK_PERIODS, int(math.ceil(2e-6 / period)))
    loop = Loop(parameters, phase=phase, track_fb8=False)
    loop.advance(period / 2, k, m, band, preset=True, pump=False)
    closed = loop.time
    step = 16 * period
    while loop.time < closed + horizon:
        loop.advance(loop.time + step, k, m, band, preset=False, pump=True)
        found = lock_time(loop.references, loop.feedbacks, target, period, closed, window=hold)
        if found is not None:
            return found - closed
    return None


def analyse(parameters, settings=SETTINGS, phases=START_PHASES):
    """Band, linearised margins and lock time of each setting."""
    results = []
    for k in settings:
        m = setting(k)
        band, count, searched = search_band(parameters, k)
        target = parameters.reference * 8 * m / k
        vctrl = parameters.ring.solve(band, target) if searched else None
        alpha = found = times = None
        if vctrl is not None:
            alpha = parameters.ring.gain(band, vctrl) / target
            found = margins(parameters, k, band, vctrl)
            times = [settle(parameters, k, band, phase) for phase in phases]
        lock = max(times) if times and None not in times else None
        results.append(Setting(k=k, m=m, band=band, count=count, searched=searched, vctrl=vctrl, alpha=alpha,
                               margins=found, lock_time=lock))
    return results


def response_error(model_errors, transistor_errors):
    """Largest difference of two phase-error responses, as a share of the first (the step), in percent."""
    model_errors = np.asarray(model_errors, float)
    transistor_errors = np.asarray(transistor_errors, float)
    if model_errors.ndim != 1 or model_errors.shape != transistor_errors.shape or len(model_errors) < 2:
        raise ParameterError("the two responses must be equally long lists of at least two phase errors")
    if not (np.all(np.isfinite(model_errors)) and np.all(np.isfinite(transistor_errors))):
        raise ParameterError("a phase error is not finite")
    step = transistor_errors[0]
    if step == 0:
        raise ParameterError("the transistor run's first phase error is zero, so there is no step")
    return float(np.max(np.abs(model_errors - transistor_errors)) / abs(step) * 100)


@dataclass(frozen=True)
class Summary:
    phase_margin: float
    lock_time: float
    bandwidth_min: float
    bandwidth_max: float
    settings_locked: int


def summary(results, horizon_windows=8):
    """The specification's model figures over the settings analysed.

    A setting that does not lock counts at the length of its run (eight windows after closure), so the
    lock-time figure fails with it. Margins and bandwidths are taken over the settings with a lock point.
    """
    if not results:
        raise ParameterError("no settings were analysed")
    linear = [result.margins for result in results if result.margins is not None]
    if not linear:
        raise ParameterError("no setting has a lock point to linearise at")
    times = [result.lock_time if result.locked else horizon_windows * 128 * result.k / REFERENCE
             for result in results]
    return Summary(phase_margin=min(found.phase_margin for found in linear), lock_time=max(times),
                   bandwidth_min=min(found.bandwidth for found in linear),
                   bandwidth_max=max(found.bandwidth for found in linear),
                   settings_locked=sum(result.locked for result in results))


def step_response(parameters, k, band, vctrl, node, lag, comparisons):
    """Phase errors at the PFD over comparisons, from a closed loop whose first comparison sees lag.

    The loop starts at vctrl and C1 node voltage node with the bias settled, the pump enabled and the
    PFD cleared, its first divided reference edge half a period in and the first feedback edge lag
    after it. Returns one phase error a comparison (s, positive when the feedback lags).
    """
    m = setting(k)
    period = k / parameters.reference
    loop = Loop(parameters, vctrl=vctrl, node=node, track_fb8=False)
    loop.align(period / 2, lag, k, m, band)
    errors = []
    while len(loop.references) < comparisons + 1:
        loop.advance(loop.time + period, k, m, band, preset=False, pump=True)
    feedbacks = np.asarray(loop.feedbacks)
    for time, _ in loop.references[:comparisons]:
        errors.append(float(feedbacks[np.argmin(np.abs(feedbacks - time))] - time))
    return errors
