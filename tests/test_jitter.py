"""Random jitter estimate"""

import math

import numpy as np
import pytest

from irota import jitter, measure
from irota.measure import MeasureError

FREQUENCY = 312.5e6
PERIOD = 1 / FREQUENCY
STEPS = 200
SHARE = 0.02


def kicked_sine(phases, sizes, lead=4, spacing=2, tail=3):
    """A sine whose phase jumps by sizes[i] at phases[i] (rad after a rising crossing), one kick every spacing cycles."""
    kicks, total = [], 0.0
    for number, phase in enumerate(phases):
        # The jumps before a kick move the crossings it is timed from
        kicks.append((lead + number * spacing + phase / (2 * np.pi)) * PERIOD - total / (2 * np.pi * FREQUENCY))
        total += sizes[number]
    stop = (lead + len(phases) * spacing + tail) * PERIOD
    time = np.arange(0.0, stop, PERIOD / STEPS)
    jumps = np.searchsorted(np.array(kicks), time, side="right")
    theta = np.concatenate(([0.0], np.cumsum(sizes)))[jumps]
    return time, np.sin(2 * np.pi * FREQUENCY * time + theta), np.array(kicks)


def cosine_kicks(count=24):
    phases = 2 * np.pi * (np.arange(count) + 0.3) / count
    return phases, SHARE * np.cos(phases)


# Impulse sensitivity from kicks

def test_kicks_on_a_sine_give_back_a_cosine_sensitivity():
    print("jitter: cosine sensitivity from 24 kicks on a sine")
    phases, sizes = cosine_kicks()
    time, value, kicks = kicked_sine(phases, sizes)
    edges = measure.crossings(time, value, 0.0)
    found = jitter.kick_shifts(edges, kicks, settle=0.25)
    gamma = jitter.isf(found.shifts, SHARE, 1.0)
    np.testing.assert_allclose(found.phases, phases, atol=0.01)
    np.testing.assert_allclose(gamma, np.cos(phases), atol=0.03)
    assert found.period == pytest.approx(PERIOD, rel=1e-5)
    rms, dc = jitter.rms_and_dc(found.phases, gamma)
    assert rms == pytest.approx(1 / math.sqrt(2), rel=0.03)
    assert abs(dc) < 0.02


def test_rising_and_falling_crossings_fit_together():
    print("jitter: rising and falling crossings as two sets")
    phases, sizes = cosine_kicks()
    time, value, kicks = kicked_sine(phases, sizes)
    sets = [measure.crossings(time, value, 0.0, "rise"), measure.crossings(time, value, 0.0, "fall")]
    found = jitter.kick_shifts(sets, kicks, settle=0.25)
    np.testing.assert_allclose(jitter.isf(found.shifts, SHARE, 1.0), np.cos(phases), atol=0.03)


def test_a_retarding_kick_reads_negative_and_a_double_charge_halves_gamma():
    print("jitter: sign and charge of the sensitivity")
    phases = np.full(6, 0.5)
    sizes = np.full(6, -0.01)
    time, value, kicks = kicked_sine(phases, sizes)
    found = jitter.kick_shifts(measure.crossings(time, value, 0.0), kicks, settle=0.25)
    np.testing.assert_allclose(found.shifts, sizes, atol=2e-4)
    np.testing.assert_allclose(jitter.isf(found.shifts, 2 * 0.01, 1.0), -0.5, atol=0.02)


def test_common_shift_stands_apart_with_kicks_of_both_signs():
    print("jitter: a shift common to every kick")
    phases = 2 * np.pi * (np.arange(32) + 0.3) / 32
    charges = 4e-15 * (-1.0) ** np.arange(32)
    shifts = charges * 2e12 * np.exp(-((np.mod(phases + 1, 2 * np.pi) - 1) / 0.4) ** 2) + 1.2e-3
    assert jitter.common_shift(phases, shifts, charges) == pytest.approx(1.2e-3, abs=5e-5)
    with pytest.raises(MeasureError, match="both signs"):
        jitter.common_shift(phases, shifts, np.abs(charges))


# Phase noise from device noise

def test_white_noise_gives_the_textbook_phase_noise():
    print("jitter: white noise, Gamma_rms = 1/sqrt(2), 1 pA^2/Hz, q_max = 100 fC")
    offsets = np.array([1e5, 1e6])
    level = jitter.white_phase_noise(offsets, 1 / math.sqrt(2), 1e-24, 100e-15)
    # 0.5 * 1e-24 / (2 * (1e-13)^2 * (2 pi 1e6)^2) = 6.3326e-13, -121.98 dBc/Hz at 1 MHz
    np.testing.assert_allclose(level, [6.3326e-11, 6.3326e-13], rtol=1e-4)
    np.testing.assert_allclose(jitter.dbc(level), [-101.98, -121.98], atol=0.01)
    assert jitter.white_phase_noise(offsets, 1 / math.sqrt(2), 1e-24, 100e-15, nodes=16)[1] == pytest.approx(
        16 * 6.3326e-13, rel=1e-4)


def test_flicker_noise_takes_the_dc_of_gamma():
    print("jitter: flicker noise through Gamma_dc")
    level = jitter.flicker_phase_noise(np.array([1e4]), 0.05, 1e-18, 1.0, 100e-15)
    # 0.05^2 * (1e-18 / 1e4) / (2 * 1e-26 * (2 pi 1e4)^2) = 3.1663e-9
    assert level[0] == pytest.approx(3.1663e-9, rel=1e-4)


def test_cyclostationary_noise_folds_alpha_into_gamma():
    print("jitter: Gamma_eff = Gamma alpha over 24 bias points")
    phases = 2 * np.pi * np.arange(24) / 24
    gamma = 0.1 + np.cos(phases)
    white = 1e-24 * np.sin(phases) ** 2
    flicker = np.full(24, 1e-18)
    offsets = np.array([1e4, 1e6])
    white_part, flicker_part = jitter.node_phase_noise(offsets, gamma, white, flicker, np.ones(24), 100e-15, 8)

    # mean(((0.1 + cos) sin)^2) = 0.01/2 + 1/8 = 0.13, and the flicker keeps Gamma_dc = 0.1
    np.testing.assert_allclose(white_part, jitter.white_phase_noise(offsets, math.sqrt(0.13), 1e-24, 100e-15, 8),
                               rtol=1e-9)
    np.testing.assert_allclose(flicker_part, jitter.flicker_phase_noise(offsets, 0.1, 1e-18, 1.0, 100e-15, 8),
                               rtol=1e-9)


def test_white_and_flicker_fit_finds_a_known_spectrum():
    print("jitter: white and flicker fit")
    frequency = np.logspace(3, 8, 26)
    density = 2e-24 + 3e-18 / frequency ** 0.85
    white, flicker, exponent, misfit = jitter.white_and_flicker(frequency, density)
    assert white == pytest.approx(2e-24, rel=1e-3)
    assert flicker == pytest.approx(3e-18, rel=1e-2)
    assert exponent == pytest.approx(0.85, abs=0.005)
    assert misfit < 1e-3


def test_tuning_sensitivity_of_a_constant_gamma():
    print("jitter: frequency from a steady current through Gamma_dc")
    # dw = Gamma_dc I / q_max, so 0.02 * 1 mA/V / 100 fC / (2 pi) = 31.83 MHz/V per node
    found = jitter.tuning_sensitivity(np.full(16, 0.02), np.full(16, 1e-3), 100e-15, nodes=2)
    assert found == pytest.approx(2 * 31.831e6, rel=1e-4)


def test_frequency_noise_and_filter_resistor():
    print("jitter: frequency noise and the filter resistor")
    assert jitter.frequency_phase_noise(np.array([1e5]), np.array([200.0]))[0] == pytest.approx(1e-8)
    r, c1, c2 = 12.3e3, 75e-12, 2.5e-12

    # Far below the zero vctrl takes C1/(C1 + C2) of the resistor's noise, far above it C2 alone loads it
    low = jitter.filter_resistor_density(np.array([1.0]), r, c1, c2, 27)[0]
    assert low == pytest.approx(4 * jitter.BOLTZMANN * 300.15 * r * (c1 / (c1 + c2)) ** 2, rel=1e-6)
    high = jitter.filter_resistor_density(np.array([1e10]), r, c1, c2, 27)[0]
    assert high == pytest.approx(4 * jitter.BOLTZMANN * 300.15 * r / (2 * np.pi * 1e10 * r * c2) ** 2, rel=1e-3)


def test_closed_loop_splits_the_noise():
    print("jitter: closed-loop shaping of a first-order loop")
    frequency = np.array([1e4, 1e6, 1e8])
    highpass, lowpass = jitter.closed_loop(1e6 / (1j * frequency))
    np.testing.assert_allclose(highpass + lowpass, 1.0)
    assert abs(highpass[1]) == pytest.approx(1 / math.sqrt(2))
    assert abs(highpass[0]) == pytest.approx(0.01, rel=1e-3)
    assert abs(lowpass[2]) == pytest.approx(0.01, rel=1e-3)


def test_pump_noise_and_its_duty():
    print("jitter: pump noise at the PFD")
    # 1 pA^2/Hz at 22 uA per second of error over 25.6 ns is 1.354e-30 s^2/Hz at the PFD
    level = jitter.pump_phase_noise(np.array([1e-24]), 22e-6, 25.6e-9, FREQUENCY, np.array([1.0]))[0]
    assert level == pytest.approx((2 * np.pi * FREQUENCY) ** 2 * 1.354e-30 / 2, rel=1e-3)
    gated = jitter.gated_density(np.array([1e3]), 1e-24, 1e-18, 1.0, 0.01)[0]
    assert gated == pytest.approx(0.01 * 1e-24 + 1e-4 * 1e-21)


# Integration

def test_flat_phase_noise_integrates_to_the_closed_form():
    print("jitter: -100 dBc/Hz from 10 kHz to 19.5 MHz")
    offsets = np.logspace(3, 8, 11)
    found = jitter.integrated_jitter(offsets, np.full(11, 1e-10), FREQUENCY, 10e3, 19.5e6)
    # sqrt(2 * 1e-10 * (19.5e6 - 1e4)) / (2 pi 312.5 MHz) = 31.80 ps
    assert found == pytest.approx(31.80e-12, rel=1e-3)


def test_sloped_phase_noise_integrates_exactly():
    print("jitter: a 1/f^2 curve on a coarse grid")
    offsets = np.logspace(3, 8, 6)
    level = 1e-2 / offsets ** 2
    expected = math.sqrt(2 * 1e-2 * (1 / 1e4 - 1 / 1e7)) / (2 * np.pi * FREQUENCY)
    assert jitter.integrated_jitter(offsets, level, FREQUENCY, 1e4, 1e7) == pytest.approx(expected, rel=1e-9)


# Refusals

def test_a_truncated_run_raises():
    print("jitter: a run cut before the last kick settles")
    phases, sizes = cosine_kicks()
    time, value, kicks = kicked_sine(phases, sizes, tail=0)
    cut = time < kicks[-1] + 0.5 * PERIOD
    with pytest.raises(MeasureError, match="kick 23"):
        jitter.kick_shifts(measure.crossings(time[cut], value[cut], 0.0), kicks, settle=1.0)


def test_a_nan_in_the_waveform_or_the_edges_raises():
    print("jitter: NaN in the waveform and in the edges")
    phases, sizes = cosine_kicks()
    time, value, kicks = kicked_sine(phases, sizes)
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.crossings(time, broken, 0.0)
    edges = measure.crossings(time, value, 0.0)
    edges[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        jitter.kick_shifts(edges, kicks)


def test_kicks_out_of_order_or_swapped_edges_raise():
    print("jitter: kicks out of order and swapped edges")
    phases, sizes = cosine_kicks()
    time, value, kicks = kicked_sine(phases, sizes)
    edges = measure.crossings(time, value, 0.0)
    with pytest.raises(MeasureError, match="order"):
        jitter.kick_shifts(edges, kicks[[0, 2, 1] + list(range(3, len(kicks)))])
    swapped = edges.copy()
    swapped[[10, 11]] = swapped[[11, 10]]
    with pytest.raises(MeasureError, match="order"):
        jitter.kick_shifts(swapped, kicks)


def test_a_missing_edge_raises():
    print("jitter: a missing crossing")
    phases, sizes = cosine_kicks()
    time, value, kicks = kicked_sine(phases, sizes)
    edges = np.delete(measure.crossings(time, value, 0.0), 20)
    with pytest.raises(MeasureError, match="missing or extra"):
        jitter.kick_shifts(edges, kicks)


def test_a_band_outside_the_curve_raises():
    print("jitter: integration band outside the offsets")
    with pytest.raises(MeasureError, match="not inside"):
        jitter.integrated_jitter(np.logspace(4, 7, 4), np.full(4, 1e-10), FREQUENCY, 1e3, 19.5e6)
    with pytest.raises(MeasureError, match="positive"):
        jitter.integrated_jitter(np.logspace(3, 8, 4), np.array([1e-10, 0.0, 1e-10, 1e-10]), FREQUENCY, 1e4, 1e7)
