"""Beam of the ten-element array"""

import math

import numpy as np

LIGHT = 299792458.0

# Ten elements at 18 cm, the array of the example in "A programmable precise time delay generator for
# a beam-forming impulse ground-penetrating radar, based on a PLL", Section II
SPACING = 0.18
ELEMENTS = 10

STEP = 25e-12
SETTINGS = tuple(range(4, 21))

# The pattern is taken at 800 MHz, inside the 0.5 to 1.5 GHz of impulse GPR antennas. At 1 GHz the
# 18 cm spacing is 0.6 wavelength, and the 500 ps setting would show a grating lobe as high as the main
# lobe at -56.4 deg. Below c / (d (1 + sin 56.4 deg)) = 908 MHz no setting has one.
CENTRE = 800e6

# Angle grid of the main-lobe search, deg
GRID = np.linspace(-90.0, 90.0, 18001)


class BeamError(ValueError):
    """Delays, angles or frequency are missing, garbled or out of range."""


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)):
        raise BeamError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise BeamError(f"{name} is not finite")
    return value


def _delays(delays):
    if isinstance(delays, (str, bytes, dict)) or not hasattr(delays, "__len__"):
        raise BeamError(f"the delays must be a list of {ELEMENTS} numbers, got {delays!r}")
    values = [_number(value, f"delay {index}") for index, value in enumerate(delays)]
    if len(values) != ELEMENTS:
        raise BeamError(f"the delays hold {len(values)} values, need one for each of the {ELEMENTS} elements")
    return np.array(values)


def _angles(angles):
    try:
        values = np.asarray(angles, float)
    except (TypeError, ValueError):
        raise BeamError(f"the angles must be numbers, got {angles!r}") from None
    if values.size == 0:
        raise BeamError("no angles given")
    if not np.all(np.isfinite(values)) or np.any(np.abs(values) > 90):
        raise BeamError("every angle must be finite and within -90 to 90 deg")
    return values


def _frequency(frequency):
    frequency = _number(frequency, "frequency")
    if frequency <= 0:
        raise BeamError(f"frequency must be positive, got {frequency:g}")
    return frequency


def steering_angle(delay):
    """Beam angle from broadside (deg) of a delay between adjacent elements (s)."""
    delay = _number(delay, "delay")
    sine = LIGHT * delay / SPACING
    if abs(sine) > 1:
        raise BeamError(f"a step of {delay * 1e12:.1f} ps steers beyond endfire (c tau / d = {sine:.3f})")
    return math.degrees(math.asin(sine))


def ideal_angle(k):
    """Beam angle of setting k, whose step is 25k ps."""
    if isinstance(k, bool) or not isinstance(k, (int, np.integer)) or k not in SETTINGS:
        raise BeamError(f"k must be a whole number from 4 to 20, got {k!r}")
    return steering_angle(STEP * k)


def array_factor(delays, angles, frequency=CENTRE):
    """Array factor (dB, 0 dB with every element in phase) at angles (deg) of elements fired at delays (s).

    delays are the firing times of elements 0 to 9, so uneven steps show in the pattern. Only their
    differences matter.
    """
    times = _delays(delays)
    values = _angles(angles)
    frequency = _frequency(frequency)
    sines = np.sin(np.radians(values)).reshape(-1, 1)
    positions = np.arange(ELEMENTS) * SPACING
    phase = 2 * math.pi * frequency * ((times - times[0]) - positions * sines / LIGHT)
    magnitude = np.abs(np.exp(1j * phase).sum(axis=1)) / ELEMENTS

    # Floor the nulls, so an exact null gives a finite level
    level = 20 * np.log10(np.maximum(magnitude, 1e-6))
    return level.reshape(values.shape) if values.ndim else float(level[0])


def main_lobe(delays, frequency=CENTRE):
    """Angle (deg) of the array factor's maximum, on a 0.01 deg grid refined by a parabola."""
    times = _delays(delays)
    frequency = _frequency(frequency)
    sines = np.sin(np.radians(GRID)).reshape(-1, 1)
    positions = np.arange(ELEMENTS) * SPACING
    phase = 2 * math.pi * frequency * ((times - times[0]) - positions * sines / LIGHT)
    magnitude = np.abs(np.exp(1j * phase).sum(axis=1))
    index = int(np.argmax(magnitude))
    if index in (0, len(GRID) - 1):
        return float(GRID[index])

    # Refine by the parabola through the peak and its neighbours
    before, peak, after = magnitude[index - 1:index + 2]
    curvature = before - 2 * peak + after
    shift = 0.5 * (before - after) / curvature if curvature < 0 else 0.0
    return float(GRID[index] + shift * (GRID[1] - GRID[0]))
