"""First comparison known answers"""

import numpy as np
import pytest

from irota import loopstart
from irota.measure import MeasureError

VDD = 1.8
HALF = VDD / 2
PERIOD = 25.6e-9
RESET = 200e-12


def pulses(rises, highs, step=2e-12, stop=4 * PERIOD, edge=50e-12):
    """Trapezoid pulses whose mid-level crossings fall exactly at rises and rises + highs."""
    corners, levels = [], []
    for rise, high in zip(rises, np.broadcast_to(highs, np.shape(rises))):
        corners += [rise - edge / 2, rise + edge / 2, rise + high - edge / 2, rise + high + edge / 2]
        levels += [0.0, VDD, VDD, 0.0]
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, corners, levels, left=0.0, right=0.0)


def comparison(lag, enable=2e-9, first=5e-9, delay=100e-12):
    """Up and down pulses of a tri-state PFD for reference edges at first + n*PERIOD and feedback lag later."""
    references = first + PERIOD * np.arange(3)
    feedbacks = references + lag
    late = np.maximum(references, feedbacks)
    time, up = pulses(references + delay, late - references + RESET)
    _, down = pulses(feedbacks + delay, late - feedbacks + RESET)
    return time, up, down, references, feedbacks, enable


# High time

def test_high_time_is_the_pulse_width_inside_the_window():
    time, up = pulses([5e-9], [700e-12])
    assert loopstart.high_time(time, up, HALF, 0, 20e-9) == pytest.approx(700e-12, abs=1e-15)
    assert loopstart.high_time(time, up, HALF, 5.2e-9, 20e-9) == pytest.approx(500e-12, abs=1e-15)


def test_high_time_refuses_a_window_outside_the_run():
    time, up = pulses([5e-9], [700e-12])
    with pytest.raises(MeasureError):
        loopstart.high_time(time, up, HALF, 0, 1.0)
    with pytest.raises(MeasureError):
        loopstart.high_time(time, up, HALF, 6e-9, 5e-9)


# First comparison

@pytest.mark.parametrize("lag", [482e-12, -482e-12, 37e-12, -1.3e-9])
def test_first_comparison_gives_the_lag_in_either_direction(lag):
    found = loopstart.first_comparison(*comparison(lag), HALF)
    assert found.lag == pytest.approx(lag, abs=1e-15)
    assert found.net == pytest.approx(lag, abs=1e-14)
    assert abs(found.error_pct) < 0.1
    assert found.down_width == pytest.approx(RESET + max(-lag, 0), abs=1e-14)


def test_first_comparison_catches_a_pulse_of_twice_the_lag():
    time, up, down, references, feedbacks, enable = comparison(500e-12)
    _, doubled = pulses(references + 100e-12, 2 * 500e-12 + RESET)
    found = loopstart.first_comparison(time, doubled, down, references, feedbacks, enable, HALF)
    assert found.error_pct == pytest.approx(100, abs=0.1)


def test_first_comparison_catches_swapped_outputs():
    time, up, down, references, feedbacks, enable = comparison(500e-12)
    found = loopstart.first_comparison(time, down, up, references, feedbacks, enable, HALF)
    assert found.net == pytest.approx(-500e-12, abs=1e-14)
    assert found.error_pct == pytest.approx(-200, abs=0.1)


def test_first_comparison_counts_a_latch_left_set_against_the_pulse():
    # The feedback latch set before enable turns a 482 ps lag into a down pulse to the next reference edge
    time, up, down, references, feedbacks, enable = comparison(482e-12)
    _, stuck = pulses([0.0, feedbacks[0] + 100e-12], [references[0] + RESET, PERIOD - 482e-12])
    found = loopstart.first_comparison(time, up, stuck, references, feedbacks, enable, HALF)
    assert found.net < -10e-9
    assert found.error_pct < -2000


def test_first_comparison_uses_the_edges_after_enable():
    time, up, down, references, feedbacks, _ = comparison(300e-12)
    found = loopstart.first_comparison(time, up, down, references, feedbacks, references[0] + 1e-9, HALF)
    assert found.reference == pytest.approx(references[1])


def test_first_comparison_refuses_missing_or_garbled_input():
    time, up, down, references, feedbacks, enable = comparison(500e-12)
    with pytest.raises(MeasureError):
        loopstart.first_comparison(time, up, down, references[:1], feedbacks, enable, HALF)
    with pytest.raises(MeasureError):
        loopstart.first_comparison(time, up, down, references, [], enable, HALF)
    with pytest.raises(MeasureError):
        loopstart.first_comparison(time, up, down, references, feedbacks + PERIOD / 2, enable, HALF)
    with pytest.raises(MeasureError):
        loopstart.first_comparison(time, up, down, references, references, enable, HALF)
    broken = up.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        loopstart.first_comparison(time, broken, down, references, feedbacks, enable, HALF)
    with pytest.raises(MeasureError):
        loopstart.first_comparison(time, up[:-1], down, references, feedbacks, enable, HALF)
    with pytest.raises(MeasureError):
        loopstart.first_comparison(time, up, down, references[::-1], feedbacks, enable, HALF)


# Currents

def ramp(start_value, final_value, settle=100e-9, stop=300e-9):
    time = np.linspace(0, stop, 3001)
    return time, np.interp(time, [0, settle], [start_value, final_value])


def test_current_error_is_zero_for_a_steady_current_of_either_sign():
    time = np.linspace(0, 300e-9, 301)
    for value in (16e-6, -16e-6):
        current = np.full_like(time, value)
        assert loopstart.current_error_pct(time, current, (10e-9, 35e-9), (270e-9, 295e-9)) == pytest.approx(0)


@pytest.mark.parametrize("final", [16e-6, -16e-6])
def test_current_error_of_a_known_ramp(final):
    # Mean over 0 to 50 ns of a ramp from 0 to final at 100 ns is a quarter of final
    time, current = ramp(0.0, final)
    error = loopstart.current_error_pct(time, current, (0, 50e-9), (200e-9, 300e-9))
    assert error == pytest.approx(-75, abs=1e-6)


def test_current_error_catches_half_double_and_swapped_currents():
    time = np.linspace(0, 300e-9, 301)
    final = (200e-9, 300e-9)
    half = np.where(time < 100e-9, 8e-6, 16e-6)
    double = np.where(time < 100e-9, 32e-6, 16e-6)
    swapped = np.where(time < 100e-9, -16e-6, 16e-6)
    assert loopstart.current_error_pct(time, half, (0, 50e-9), final) == pytest.approx(-50)
    assert loopstart.current_error_pct(time, double, (0, 50e-9), final) == pytest.approx(100)
    assert loopstart.current_error_pct(time, swapped, (0, 50e-9), final) == pytest.approx(-200)


def test_current_error_refuses_zero_empty_or_garbled_input():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(MeasureError):
        loopstart.current_error_pct(time, np.zeros_like(time), (0, 50e-9), (200e-9, 300e-9))
    with pytest.raises(MeasureError):
        loopstart.current_error_pct(time, np.ones_like(time), (0, 50e-9), (200e-9, 400e-9))
    with pytest.raises(MeasureError):
        loopstart.current_error_pct(time, np.ones_like(time), (50e-9, 50e-9), (200e-9, 300e-9))
    broken = np.ones_like(time)
    broken[7] = np.inf
    with pytest.raises(MeasureError):
        loopstart.current_error_pct(time, broken, (0, 50e-9), (200e-9, 300e-9))
    with pytest.raises(MeasureError):
        loopstart.current_error_pct(time[:-2], np.ones_like(time), (0, 50e-9), (200e-9, 290e-9))


def test_alignment_puts_the_reference_lag_ahead():
    print("alignment: feedback at 40 ns, divided reference at 31 ns, lag 512 ps")
    found = loopstart.alignment([31e-9, 56.6e-9], [12e-9, 40e-9, 65.6e-9], 30e-9, 512e-12, PERIOD)
    assert found.feedback == pytest.approx(40e-9)
    assert found.reference == pytest.approx(31e-9)
    assert found.delay == pytest.approx(40e-9 - 512e-12 - 31e-9, abs=1e-15)
    assert found.enable == pytest.approx(40e-9 + 2e-9, abs=1e-15)

    # A feedback edge before the reference wraps the delay into the next period
    early = loopstart.alignment([45e-9], [40e-9], 30e-9, 512e-12, PERIOD)
    assert early.delay == pytest.approx(40e-9 - 512e-12 - 45e-9 + PERIOD, abs=1e-15)
    assert 0 <= early.delay < PERIOD


def test_alignment_refuses_bad_input():
    with pytest.raises(MeasureError, match="after"):
        loopstart.alignment([31e-9], [12e-9], 30e-9, 512e-12, PERIOD)
    with pytest.raises(MeasureError, match="lag"):
        loopstart.alignment([31e-9], [40e-9], 30e-9, -1e-12, PERIOD)
    with pytest.raises(MeasureError):
        loopstart.alignment([31e-9, float("nan")], [40e-9], 30e-9, 512e-12, PERIOD)


def test_divider_delay_takes_the_least():
    print("divider delay: input every 3.2 ns, outputs 410 and 380 ps after their inputs, both orders")
    inputs = np.arange(20) * 3.2e-9
    first = np.array([inputs[4] + 410e-12, inputs[12] + 380e-12])
    second = np.array([inputs[4] + 380e-12, inputs[12] + 410e-12])
    assert loopstart.divider_delay(inputs, first, 1e-9) == pytest.approx(380e-12, abs=1e-16)
    assert loopstart.divider_delay(inputs, second, 1e-9) == pytest.approx(380e-12, abs=1e-16)

    # Output edges before the given time are left out
    assert loopstart.divider_delay(inputs, second, 20e-9) == pytest.approx(410e-12, abs=1e-16)
    with pytest.raises(MeasureError, match="no output edge"):
        loopstart.divider_delay(inputs, first, 50e-9)
    with pytest.raises(MeasureError, match="no edges"):
        loopstart.divider_delay([], first, 1e-9)


def steps_at(rises, falls, stop=7e-6, step=10e-12, edge=100e-12):
    """A level that rises at each of rises and falls at each of falls, with edges whose middles fall there."""
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for rise in rises:
        level += VDD * np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
    for fall in falls:
        level -= VDD * np.clip((time - fall) / edge + 0.5, 0.0, 1.0)
    return time, level


def logic_waves(opened=40e-9, closed=52.8e-9, locked=6.4e-6):
    time, preset = steps_at([], [opened])
    preset += VDD
    _, pump_en = steps_at([closed], [])
    _, locked_wave = steps_at([locked] if locked is not None else [], [])
    return time, preset, pump_en, locked_wave


def test_logic_run_known_answer():
    run = loopstart.logic_run(*logic_waves(), HALF)
    assert run.opened == pytest.approx(40e-9, abs=1e-12)
    assert run.closed == pytest.approx(52.8e-9, abs=1e-12)
    assert run.lock_time == pytest.approx(6.4e-6 - 52.8e-9, abs=1e-12)


def test_logic_run_order_of_preset_and_pump():
    time, preset, pump_en, locked = logic_waves(opened=60e-9, closed=52.8e-9)
    with pytest.raises(MeasureError, match="not in that order"):
        loopstart.logic_run(time, preset, pump_en, locked, HALF)


def test_logic_run_fails_without_lock():
    with pytest.raises(MeasureError, match="locked never rose"):
        loopstart.logic_run(*logic_waves(locked=None), HALF)


def test_logic_run_swapped_signals_fail():
    time, preset, pump_en, locked = logic_waves()
    with pytest.raises(MeasureError):
        loopstart.logic_run(time, pump_en, preset, locked, HALF)


def test_logic_run_garbled_input():
    time, preset, pump_en, locked = logic_waves()
    with pytest.raises(MeasureError):
        loopstart.logic_run(time[:-3], preset, pump_en, locked, HALF)
    preset = preset.copy()
    preset[5] = np.nan
    with pytest.raises(MeasureError):
        loopstart.logic_run(time, preset, pump_en, locked, HALF)


def test_corrects_known_answers():
    # An overshoot that ends early by 400 ps after a 1.2 ns lag, with the net charge up, corrects
    assert loopstart.corrects([1.2e-9, 0.4e-9, -0.4e-9], [0.80, 0.8015, 0.8020])
    # The same phases with the integral falling, or a lag that grew, do not
    assert not loopstart.corrects([1.2e-9, 0.4e-9, -0.4e-9], [0.80, 0.7990, 0.7985])
    assert not loopstart.corrects([0.5e-9, 0.6e-9], [0.80, 0.81])


def test_corrects_both_orders():
    # Reversing the run turns a correction into a divergence
    phase, integral = [1.0e-9, 0.5e-9, 0.1e-9], [0.80, 0.801, 0.802]
    assert loopstart.corrects(phase, integral)
    assert not loopstart.corrects(phase[::-1], integral[::-1])


def test_corrects_garbled_input():
    with pytest.raises(MeasureError):
        loopstart.corrects([1e-9], [0.8])
    with pytest.raises(MeasureError):
        loopstart.corrects([1e-9, 0.5e-9], [0.8])
    with pytest.raises(MeasureError):
        loopstart.corrects([1e-9, np.nan], [0.8, 0.81])
    with pytest.raises(MeasureError, match="lagging"):
        loopstart.corrects([-1e-9, -0.5e-9], [0.8, 0.79])
