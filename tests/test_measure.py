"""Measurement known answers"""

import numpy as np
import pytest

from irota import measure
from irota.measure import MeasureError

VDD = 1.8
HALF = VDD / 2


def pulses(rises, highs, rise=100e-12, fall=100e-12, step=5e-12, stop=None):
    """Trapezoid pulses whose mid-level crossings fall exactly at rises and rises + highs."""
    rises = np.asarray(rises, dtype=float)
    highs = np.broadcast_to(np.asarray(highs, dtype=float), rises.shape)
    corners = np.column_stack([rises - rise / 2, rises + rise / 2,
                               rises + highs - fall / 2, rises + highs + fall / 2]).ravel()
    levels = np.tile([0.0, VDD, VDD, 0.0], len(rises))
    stop = corners[-1] + 1e-9 if stop is None else stop
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners, levels, left=0.0, right=0.0)


def clock(frequency, duty=0.5, delay=1e-9, periods=20, **shape):
    period = 1 / frequency
    return pulses(delay + period * np.arange(periods), duty * period, **shape)


# Crossings

def test_crossings_rise_and_fall_land_on_known_edges():
    time, value = clock(312.5e6, duty=0.3, periods=5)
    rises = 1e-9 + 3.2e-9 * np.arange(5)
    falls = rises + 0.3 * 3.2e-9
    np.testing.assert_allclose(measure.crossings(time, value, HALF, "rise"), rises, atol=1e-15)
    np.testing.assert_allclose(measure.crossings(time, value, HALF, "fall"), falls, atol=1e-15)
    np.testing.assert_allclose(measure.crossings(time, value, HALF, "both"), np.sort(np.r_[rises, falls]),
                               atol=1e-15)


def test_crossings_interpolate_a_sine_between_samples():
    time = np.linspace(0, 10e-9, 1001)
    value = np.sin(2 * np.pi * 1e9 * time + 0.3)
    expected = (np.arange(1, 11) - 0.3 / (2 * np.pi)) / 1e9
    np.testing.assert_allclose(measure.crossings(time, value, 0.0), expected, atol=1e-13)


def test_crossings_off_level_are_empty():
    time, value = clock(312.5e6, periods=3)
    assert len(measure.crossings(time, value, 2.0)) == 0
    assert len(measure.crossings(time, value, -0.1, "both")) == 0


def test_differential_crossings_follow_the_sign_of_the_difference():
    time, plus = clock(500e6, periods=4)
    minus = VDD - plus
    rises = 1e-9 + 2e-9 * np.arange(4)
    np.testing.assert_allclose(measure.differential_crossings(time, plus, minus), rises, atol=1e-15)
    np.testing.assert_allclose(measure.differential_crossings(time, minus, plus), rises + 1e-9, atol=1e-15)
    np.testing.assert_allclose(measure.differential_crossings(time, plus, minus, "fall"), rises + 1e-9,
                               atol=1e-15)


def test_crossings_reject_bad_input():
    time, value = clock(500e6, periods=2)
    with pytest.raises(MeasureError, match="unequal length"):
        measure.crossings(time, value[:-1], HALF)
    spoilt = value.copy()
    spoilt[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        measure.crossings(time, spoilt, HALF)
    with pytest.raises(MeasureError, match="edge must be"):
        measure.crossings(time, value, HALF, "up")
    with pytest.raises(MeasureError, match="time decreases"):
        measure.crossings(time[::-1], value, HALF)


# Frequency, duty and period jitter

def test_frequency_of_a_clock():
    time, value = clock(312.5e6, periods=20)
    assert measure.frequency(time, value, HALF) == pytest.approx(312.5e6, rel=1e-9)
    assert measure.frequency(time, value, HALF, cycles=3) == pytest.approx(312.5e6, rel=1e-9)


def test_frequency_uses_the_last_cycles_only():
    slow = 1e-9 + 4e-9 * np.arange(10)
    fast = slow[-1] + 3.2e-9 * np.arange(1, 12)
    time, value = pulses(np.r_[slow, fast], 1.6e-9)
    assert measure.frequency(time, value, HALF, cycles=10) == pytest.approx(312.5e6, rel=1e-9)
    assert measure.frequency(time, value, HALF, cycles=20) == pytest.approx(20 / (9 * 4e-9 + 11 * 3.2e-9))


def test_frequency_needs_enough_crossings():
    time, value = clock(312.5e6, periods=10)
    with pytest.raises(MeasureError, match="found 10 rising crossings, need 11"):
        measure.frequency(time, value, HALF, cycles=10)
    with pytest.raises(MeasureError, match="spans 0.9 to 0.9"):
        measure.frequency(time, np.full_like(time, HALF), 1.0)


@pytest.mark.parametrize("share", [0.4, 0.5, 0.6])
def test_duty_of_a_clock(share):
    time, value = clock(625e6, duty=share, periods=20)
    assert measure.duty(time, value, HALF) == pytest.approx(100 * share, abs=1e-6)


def test_duty_holds_with_unequal_edges():
    time, value = clock(625e6, duty=0.47, periods=15, rise=60e-12, fall=180e-12)
    assert measure.duty(time, value, HALF) == pytest.approx(47.0, abs=1e-6)


def test_duty_uses_the_last_cycles_only():
    early = pulses(1e-9 + 1.6e-9 * np.arange(10), 0.4e-9)
    time, value = pulses(1e-9 + 1.6e-9 * np.arange(25), np.r_[np.full(10, 0.4e-9), np.full(15, 1.0e-9)])
    assert measure.duty(*early, HALF, cycles=9) == pytest.approx(25.0, abs=1e-6)
    assert measure.duty(time, value, HALF, cycles=10) == pytest.approx(62.5, abs=1e-6)


def test_duty_of_an_inverted_clock():
    time, value = clock(625e6, duty=0.4, periods=20)
    assert measure.duty(time, VDD - value, HALF) == pytest.approx(60.0, abs=1e-6)


def test_period_jitter_of_alternating_periods():
    periods = np.tile([3.2e-9 + 10e-12, 3.2e-9 - 10e-12], 10)
    rises = 1e-9 + np.r_[0, np.cumsum(periods)]
    time, value = pulses(rises, 1.6e-9)
    jitter = measure.period_jitter(time, value, HALF)
    assert jitter.rms == pytest.approx(10e-12, rel=1e-4)
    assert jitter.peak_to_peak == pytest.approx(20e-12, rel=1e-4)
    assert jitter.mean_period == pytest.approx(3.2e-9, rel=1e-6)
    assert jitter.periods == 20


def test_period_jitter_of_a_clean_clock_is_numerical_noise():
    time, value = clock(312.5e6, periods=30)
    jitter = measure.period_jitter(time, value, HALF, cycles=20)
    assert jitter.periods == 20
    assert jitter.peak_to_peak < 1e-18


# Edge delays

def test_edge_delays_take_the_next_later_edge():
    delays = measure.edge_delays([1e-9, 2e-9, 3e-9], [0.5e-9, 1.2e-9, 2.5e-9, 3e-9, 3.1e-9, 4e-9])
    np.testing.assert_allclose(delays, [0.2e-9, 0.5e-9, 0.1e-9], atol=1e-18)


def test_edge_delays_need_a_later_edge():
    with pytest.raises(MeasureError, match="1 of 2 edges have no later edge"):
        measure.edge_delays([1e-9, 5e-9], [1.1e-9, 2e-9])
    with pytest.raises(MeasureError, match="not in order"):
        measure.edge_delays([2e-9, 1e-9], [3e-9])
    with pytest.raises(MeasureError, match="no edges"):
        measure.edge_delays([], [3e-9])


def test_edge_delays_from_waveforms():
    time, source = clock(100e6, periods=4, stop=50e-9)
    _, delayed = clock(100e6, periods=4, delay=1e-9 + 237e-12, stop=50e-9)
    rises = measure.crossings(time, source, HALF)
    np.testing.assert_allclose(measure.edge_delays(rises, measure.crossings(time, delayed, HALF)), 237e-12,
                               atol=1e-15)


# Trigger steps

STEPS = np.array([200, 200, 203, 200, 196, 200, 200, 200, 201]) * 1e-12


def triggers(launches, steps, offset=0.4e-9):
    positions = offset + np.r_[0, np.cumsum(steps)]
    return [np.asarray(launches) + position for position in positions]


def test_steps_of_one_launch():
    np.testing.assert_allclose(measure.steps(triggers([10e-9], STEPS)), STEPS, atol=1e-18)


def test_steps_keep_a_negative_step():
    swapped = STEPS.copy()
    swapped[4] = -150e-12
    np.testing.assert_allclose(measure.steps(triggers([10e-9, 110e-9], swapped)), swapped, atol=1e-18)


def test_steps_skip_a_launch_that_one_trigger_misses():
    first = triggers([10e-9], STEPS)
    second = triggers([110e-9], STEPS[::-1])
    edges = [np.r_[a, b] for a, b in zip(first, second)]
    edges[6] = second[6]
    np.testing.assert_allclose(measure.steps(edges), STEPS[::-1], atol=1e-18)


def test_steps_skip_a_spurious_first_edge():
    edges = triggers([60e-9], STEPS)
    edges[0] = np.r_[0.2e-9, edges[0]]
    np.testing.assert_allclose(measure.steps(edges), STEPS, atol=1e-18)


def test_steps_fail_without_a_common_launch():
    first = triggers([10e-9], STEPS)
    second = triggers([110e-9], STEPS)
    edges = [np.r_[a, b] for a, b in zip(first, second)]
    edges[3], edges[5] = first[3], second[5]
    with pytest.raises(MeasureError, match="no launch among 2 is answered by all 10 triggers"):
        measure.steps(edges)
    edges = triggers([10e-9], STEPS)
    edges[3] = np.array([60e-9])
    with pytest.raises(MeasureError, match="no launch"):
        measure.steps(edges, limit=5e-9)
    edges[3] = np.array([])
    with pytest.raises(MeasureError, match="trigger 3 has no edges"):
        measure.steps(edges)


@pytest.mark.parametrize("steps, index, deviation", [
    ([212, 200, 200, 200, 200, 200, 200, 200, 205], 0, 12),
    ([205, 200, 200, 200, 200, 200, 200, 200, 212], 8, 12),
    ([188, 200, 200, 200, 200, 200, 200, 200, 195], 0, -12),
    ([195, 200, 200, 200, 200, 200, 200, 200, 188], 8, -12),
    ([209, 200, 200, 200, 189, 200, 200, 200, 210], 4, -11),
])
def test_step_error_finds_the_worst_step(steps, index, deviation):
    worst = measure.step_error(np.array(steps) * 1e-12, 200e-12)
    assert worst.index == index
    assert worst.deviation == pytest.approx(deviation * 1e-12)
    assert worst.error == pytest.approx(abs(deviation) * 1e-12)


def test_step_mean_and_bad_steps():
    assert measure.step_mean(STEPS) == pytest.approx(200e-12)
    with pytest.raises(MeasureError, match="non-empty"):
        measure.step_mean([])
    with pytest.raises(MeasureError, match="NaN"):
        measure.step_error([200e-12, np.nan], 200e-12)


# Lock detection

REFERENCE = 312.5e6 / 8
COMPARISON = 1 / REFERENCE
RING = 312.5e6


def ring_edges(segments):
    """Ring rising edges from (start, stop, frequency) segments."""
    return np.concatenate([start + np.arange(np.ceil((stop - start) * frequency)) / frequency
                           for start, stop, frequency in segments])


def loop(periods=60, phases=0.0, frequency=RING):
    ref = 1e-9 + COMPARISON * np.arange(periods)
    fb = ref + np.broadcast_to(phases, ref.shape)
    ring = ring_edges([(0.37e-9, ref[-1] + 2 * COMPARISON, frequency)])
    return ref, fb, ring


def settling(settled):
    """A loop whose ring runs one cycle in 160 fast until reference edge settled, then on target."""
    ref, fb, _ = loop(periods=80)
    ring = ring_edges([(ref[0], ref[settled], RING * 161 / 160), (ref[settled], ref[-1] + 2 * COMPARISON, RING)])
    return ref, ring


def test_lock_state_of_a_locked_loop():
    ref, fb, ring = loop(phases=50e-12)
    state = measure.lock_state(ref, fb, RING, ring, COMPARISON)
    assert state.locked and state["locked"]
    assert abs(state.frequency_error) < 1e-9
    assert state.phase_error_max == pytest.approx(50e-12, abs=1e-15)
    assert state.lock_time == pytest.approx(ref[0])


@pytest.mark.parametrize("offset", [2e-3, -2e-3])
def test_lock_state_never_locks_off_frequency(offset):
    ref, fb, ring = loop(phases=50e-12, frequency=RING * (1 + offset))
    state = measure.lock_state(ref, fb, RING, ring, COMPARISON)
    assert not state.locked
    assert state.lock_time is None
    assert state.frequency_error == pytest.approx(offset, rel=1e-3)


@pytest.mark.parametrize("share", [0.02, -0.02])
def test_lock_state_rejects_a_large_phase_error(share):
    ref, fb, ring = loop(phases=share * COMPARISON)
    state = measure.lock_state(ref, fb, RING, ring, COMPARISON)
    assert not state.locked
    assert state.phase_error_max == pytest.approx(share * COMPARISON, rel=1e-9)


@pytest.mark.parametrize("phases", [[100e-12, -200e-12], [-200e-12, 100e-12], [200e-12, -100e-12]])
def test_lock_state_reports_the_signed_worst_phase(phases):
    ref, fb, ring = loop(phases=np.resize(phases, 60))
    state = measure.lock_state(ref, fb, RING, ring, COMPARISON)
    assert state.locked
    assert state.phase_error_max == pytest.approx(max(phases, key=abs), abs=1e-15)


def test_lock_time_after_the_frequency_settles():
    ref, ring = settling(20)
    state = measure.lock_state(ref, ref + 10e-12, RING, ring, COMPARISON)
    assert state.locked
    assert state.lock_time == pytest.approx(ref[20])


def test_lock_time_after_the_phase_settles():
    ref, ring = settling(20)
    phases = np.where(np.arange(80) < 27, 0.05 * COMPARISON, -20e-12)
    state = measure.lock_state(ref, ref + phases, RING, ring, COMPARISON)
    assert state.locked
    assert state.lock_time == pytest.approx(ref[27])


def test_lock_state_of_a_loop_that_settles_too_late():
    ref, ring = settling(40)
    state = measure.lock_state(ref, ref + 10e-12, RING, ring, COMPARISON)
    assert not state.locked
    assert state.lock_time is None
    assert state.frequency_error == pytest.approx(1 / 160, rel=1e-6)


def test_lock_state_of_a_stopped_ring():
    ref, fb, ring = loop(periods=60, phases=10e-12)
    state = measure.lock_state(ref, fb, RING, ring[ring < ref[30]], COMPARISON)
    assert not state.locked
    assert state.frequency_error == -1.0


def test_lock_state_ignores_the_end_of_the_run():
    ref, fb, ring = loop(periods=60, phases=10e-12)
    state = measure.lock_state(ref, fb, RING, ring[ring < ref[-1] - 0.1e-9], COMPARISON)
    assert state.locked
    assert state.periods == 58


def test_lock_state_needs_enough_edges():
    ref, fb, ring = loop(periods=40)
    with pytest.raises(MeasureError, match="found 40 reference edges, need 41"):
        measure.lock_state(ref, fb, RING, ring, COMPARISON)
    ref, fb, ring = loop(periods=60)
    with pytest.raises(MeasureError, match="fb_edges holds no edges"):
        measure.lock_state(ref, [], RING, ring, COMPARISON)
    with pytest.raises(MeasureError, match="ring edges"):
        measure.lock_state(ref, fb, RING, ring[:1], COMPARISON)


# Supply power

def test_delivered_power_is_positive_for_a_delivering_supply():
    time = np.linspace(0, 100e-9, 10001)
    current = np.where(time < 50e-9, -1e-3, -3e-3)
    assert measure.delivered_power(time, current, 1.8, 10e-9, 40e-9) == pytest.approx(1.8e-3, rel=1e-9)
    assert measure.delivered_power(time, current, 1.8, 25e-9, 75e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert measure.delivered_power(time, -current, 1.8, 60e-9, 90e-9) == pytest.approx(-5.4e-3, rel=1e-9)


def test_delivered_power_of_a_moving_supply():
    time = np.linspace(0, 10e-9, 1001)
    volts = 1.8 + 0.1 * np.sin(2 * np.pi * 1e9 * time)
    current = -1e-3 * (volts / 1.8)
    expected = 1e-3 / 1.8 * (1.8 ** 2 + 0.1 ** 2 / 2)
    assert measure.delivered_power(time, current, volts, 0, 10e-9) == pytest.approx(expected, rel=1e-6)


def test_delivered_power_needs_a_window_inside_the_run():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.delivered_power(time, -np.ones_like(time), 1.8, 5e-9, 20e-9)
    with pytest.raises(MeasureError, match="empty"):
        measure.delivered_power(time, -np.ones_like(time), 1.8, 5e-9, 5e-9)


# Fundamental

def test_fundamental_of_a_sine_with_harmonics():
    time = np.linspace(0, 400e-9, 40001)
    value = 0.9 + 0.3 * np.sin(2 * np.pi * 39.0625e6 * time + 1.0) + 0.05 * np.cos(2 * np.pi * 78.125e6 * time)
    assert measure.fundamental(time, value, 39.0625e6, 10) == pytest.approx(0.3, rel=1e-4)
    assert measure.fundamental(time, value, 78.125e6, 20) == pytest.approx(0.05, rel=1e-3)


def test_fundamental_of_a_square_wave():
    time, value = clock(100e6, periods=12, rise=10e-12, fall=10e-12, step=2e-12)
    expected = 2 * VDD / np.pi * np.sinc(10e-12 * 100e6)
    assert measure.fundamental(time[time < 120e-9], value[time < 120e-9], 100e6, 10) == pytest.approx(
        expected, rel=1e-3)


def test_fundamental_uses_the_last_periods_only():
    time = np.linspace(0, 800e-9, 80001)
    amplitude = np.where(time < 400e-9, 0.5, 0.2)
    value = amplitude * np.sin(2 * np.pi * 39.0625e6 * time)
    assert measure.fundamental(time, value, 39.0625e6, 10) == pytest.approx(0.2, rel=1e-4)


def test_fundamental_on_an_uneven_time_grid():
    steps = np.random.default_rng(7).uniform(5e-12, 40e-12, 20000)
    time = np.cumsum(steps)
    value = 0.01 * np.sin(2 * np.pi * 39.0625e6 * time)
    assert measure.fundamental(time, value, 39.0625e6, 8) == pytest.approx(0.01, rel=1e-3)


def test_fundamental_needs_enough_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError, match="periods take"):
        measure.fundamental(time, np.sin(time), 39.0625e6, 10)
    with pytest.raises(MeasureError, match="whole number"):
        measure.fundamental(time, np.sin(time), 39.0625e6, 1.5)
