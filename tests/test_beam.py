"""Beam of the ten-element array"""

import math

import numpy as np
import pytest

from irota import beam


def uniform(step, count=10):
    return [index * step for index in range(count)]


def test_steering_angle_known_answers():
    print("beam: angle of a 100 ps and a 500 ps step")
    assert beam.steering_angle(100e-12) == pytest.approx(math.degrees(math.asin(0.0299792458 / 0.18)), abs=1e-9)
    assert beam.steering_angle(100e-12) == pytest.approx(9.59, abs=0.005)
    assert beam.steering_angle(500e-12) == pytest.approx(56.38, abs=0.005)
    assert beam.steering_angle(-200e-12) == pytest.approx(-19.457, abs=0.001)
    assert beam.steering_angle(0.0) == 0.0


def test_ideal_angle_follows_the_step():
    print("beam: ideal angle of k = 4 and k = 20")
    assert beam.ideal_angle(4) == pytest.approx(9.587, abs=0.001)
    assert beam.ideal_angle(20) == pytest.approx(56.383, abs=0.001)
    angles = [beam.ideal_angle(k) for k in beam.SETTINGS]
    assert all(b > a for a, b in zip(angles, angles[1:]))


def test_uniform_steps_put_the_main_lobe_at_the_ideal_angle():
    print("beam: main lobe of uniform 200 ps steps")
    assert beam.main_lobe(uniform(200e-12)) == pytest.approx(beam.steering_angle(200e-12), abs=0.05)
    assert beam.array_factor(uniform(200e-12), beam.steering_angle(200e-12)) == pytest.approx(0.0, abs=1e-9)


def test_every_setting_has_one_main_lobe_at_its_angle():
    print("beam: main lobe of every setting, both directions")
    for k in beam.SETTINGS:
        delays = uniform(25e-12 * k)
        ideal = beam.ideal_angle(k)
        assert beam.main_lobe(delays) == pytest.approx(ideal, abs=0.05), k
        assert beam.main_lobe(delays[::-1]) == pytest.approx(-ideal, abs=0.05), k


def test_reversed_order_mirrors_the_beam():
    print("beam: negative step gives the mirrored angle")
    delays = uniform(200e-12)
    angles = np.linspace(-90, 90, 361)
    assert beam.main_lobe(delays[::-1]) == pytest.approx(-19.457, abs=0.05)
    assert beam.array_factor(delays[::-1], angles) == pytest.approx(beam.array_factor(delays, -angles), abs=1e-9)


def test_only_delay_differences_matter():
    print("beam: a common offset leaves the pattern alone")
    angles = np.linspace(-90, 90, 181)
    delays = uniform(300e-12)
    shifted = [delay + 1.234e-9 for delay in delays]
    assert beam.array_factor(shifted, angles) == pytest.approx(beam.array_factor(delays, angles), abs=1e-9)


def test_uneven_steps_move_and_lower_the_beam():
    print("beam: one late element")
    delays = uniform(200e-12)
    delays[9] += 60e-12
    assert beam.main_lobe(delays) > beam.steering_angle(200e-12)
    assert beam.array_factor(delays, beam.main_lobe(delays)) < -0.01


def test_broadside_nulls_known_answer():
    print("beam: first null of ten elements in phase")
    null = math.degrees(math.asin(beam.LIGHT / beam.CENTRE / (10 * beam.SPACING)))
    assert beam.array_factor(uniform(0.0), null) < -60
    assert beam.array_factor(uniform(0.0), 0.0) == pytest.approx(0.0, abs=1e-12)


def test_garbled_input_raises():
    print("beam: garbled delays, angles and steps")
    for delays in (uniform(200e-12, 9), uniform(200e-12, 11), [], uniform(200e-12)[:9] + [math.nan],
                   uniform(200e-12)[:9] + [math.inf], uniform(200e-12)[:9] + ["1e-10"], "0123456789", None,
                   uniform(200e-12)[:9] + [True]):
        with pytest.raises(ValueError):
            beam.main_lobe(delays)
        with pytest.raises(ValueError):
            beam.array_factor(delays, [0.0])
    for angles in ([], [math.nan], [91.0], ["abc"]):
        with pytest.raises(ValueError):
            beam.array_factor(uniform(200e-12), angles)
    for frequency in (0.0, -1e9, math.nan):
        with pytest.raises(ValueError):
            beam.main_lobe(uniform(200e-12), frequency)
    for delay in (math.nan, 601e-12, -601e-12, "100e-12", None):
        with pytest.raises(ValueError):
            beam.steering_angle(delay)
    for k in (3, 21, 8.0, True):
        with pytest.raises(ValueError):
            beam.ideal_angle(k)
