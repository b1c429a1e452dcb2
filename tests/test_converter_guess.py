"""Converter bench guess frequency"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from irota.measure import MeasureError
from irota.waveform import Waveforms

BENCH = Path(__file__).resolve().parent.parent / "benches" / "converter.py"
SPEC = importlib.util.spec_from_file_location("converter_bench", BENCH)
converter = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(converter)


def ring(phase_rate, stop=8e-9, step=1e-12):
    """Differential ring output whose phase advances at phase_rate(time), in cycles a second."""
    time = np.arange(0.0, stop, step)
    phase = np.cumsum(phase_rate(time)) * step
    value = 0.4 * np.sin(2 * np.pi * phase)
    return Waveforms(time, {"v(xring.p1)": 1.4 + value, "v(xring.n1)": 1.4 - value})


# Known answers

def test_guess_frequency_of_a_steady_ring():
    print("guess frequency: steady 625 MHz ring")
    data = ring(lambda time: np.full_like(time, 625e6))
    assert converter.guess_frequency(data) == pytest.approx(625e6, rel=1e-3)


def test_guess_frequency_spans_every_whole_cycle():
    print("guess frequency: 2.2 GHz for 1 ns, then 600 MHz")
    data = ring(lambda time: np.where(time < 1e-9, 2.2e9, 600e6))
    first, last = 1 / 2.2e9, 1e-9 + 3.8 / 600e6
    assert converter.guess_frequency(data) == pytest.approx(5 / (last - first), rel=1e-3)


def test_guess_frequency_leaves_out_a_partial_last_cycle():
    print("guess frequency: 500 MHz for 6.2 ns, then 2 GHz for 0.3 ns")
    data = ring(lambda time: np.where(time < 6.2e-9, 500e6, 2e9), stop=6.5e-9)
    assert converter.guess_frequency(data) == pytest.approx(500e6, rel=1e-3)


def test_guess_frequency_follows_the_sign_of_the_difference():
    print("guess frequency: swapped inputs give the same frequency")
    data = ring(lambda time: np.full_like(time, 500e6))
    swapped = Waveforms(data.time, {"v(xring.p1)": data["v(xring.n1)"], "v(xring.n1)": data["v(xring.p1)"]})
    assert converter.guess_frequency(swapped) == pytest.approx(500e6, rel=1e-3)


# Failures

def test_guess_frequency_refuses_too_few_cycles():
    print("guess frequency: one cycle after the start raises")
    data = ring(lambda time: np.full_like(time, 200e6), stop=7e-9)
    with pytest.raises(MeasureError, match="need 2"):
        converter.guess_frequency(data)


def test_guess_frequency_refuses_a_flat_ring():
    print("guess frequency: a ring that never starts raises")
    data = ring(lambda time: np.zeros_like(time))
    with pytest.raises(MeasureError):
        converter.guess_frequency(data)


def test_guess_frequency_refuses_a_garbled_sample():
    print("guess frequency: a NaN sample raises")
    data = ring(lambda time: np.full_like(time, 625e6))
    data["v(xring.p1)"][4000] = np.nan
    with pytest.raises(MeasureError):
        converter.guess_frequency(data)
