"""Divider counting checks"""

import numpy as np
import pytest

from irota import counting
from irota.measure import MeasureError

PERIOD = 3.2e-9
SETTLE = counting.SETTLE_CYCLES * PERIOD


def clock(cycles):
    return 0.5e-9 + PERIOD * np.arange(cycles)


def outputs(first, ratio, count, delay=0.3e-9):
    """Output edges that follow input edge first and every ratio-th input edge after it."""
    return clock(first + ratio * count)[first::ratio][:count] + delay


# Power-up count

def test_count_reads_least_significant_bit_first():
    assert counting.power_up_count([1, 0, 1, 0, 0]) == 5
    assert counting.power_up_count([0, 0, 0, 0, 1]) == 16
    assert counting.power_up_count([1, 1, 1, 1, 1]) == 31


@pytest.mark.parametrize("bits", [[1, 0, 1, 0], [1, 0, 2, 0, 0], []])
def test_count_refuses_garbled_bits(bits):
    with pytest.raises(MeasureError):
        counting.power_up_count(bits)


# Cycles a setting needs

def test_reference_cycles_follow_count():
    assert counting.ref_cycles(21, 4) == 20 + 12 + 2
    assert counting.ref_cycles(11, 20) == 10 + 60 + 2
    assert counting.ref_cycles(4, 8) == 3 + 24 + 2


def test_reference_count_of_zero_wraps_to_thirty_one():
    assert counting.ref_cycles(0, 20) == 31 + 60 + 2
    assert counting.ref_cycles(0, 4) > counting.ref_cycles(31, 4)


def test_reference_edge_within_settling_waits_a_period():
    assert counting.ref_cycles(3, 8) == 2 + 8 + 24 + 2
    assert counting.ref_cycles(1, 13) == 0 + 13 + 39 + 2


@pytest.mark.parametrize("count, k", [(32, 8), (-1, 8), (5, 1), (5, 32)])
def test_reference_cycles_refuse_values_outside_counter(count, k):
    with pytest.raises(MeasureError):
        counting.ref_cycles(count, k)


def test_feedback_cycles_cover_four_periods_after_settling():
    assert counting.fb_cycles(1) == 2 + 32 + 2 + 2
    assert counting.fb_cycles(3) == 2 + 96 + 2 + 2
    with pytest.raises(MeasureError):
        counting.fb_cycles(4)


# Grouping into decks

def test_groups_split_unlike_needs():
    decks = counting.groups({"a": 10, "b": 12, "c": 100}, start=10)
    assert decks == [(["a", "b"], 12), (["c"], 100)]
    assert counting.groups({"c": 100, "b": 12, "a": 10}, start=10) == decks


def test_groups_join_when_start_costs_more():
    assert counting.groups({"a": 10, "b": 12, "c": 100}, start=1000) == [(["a", "b", "c"], 100)]


def test_groups_cover_every_setting_for_its_need():
    needs = {k: 30 + (7 * k) % 50 for k in range(4, 21)}
    decks = counting.groups(needs)
    assert sorted(k for settings, _ in decks for k in settings) == list(range(4, 21))
    assert all(needs[k] <= cycles for settings, cycles in decks for k in settings)


@pytest.mark.parametrize("needs", [{}, {"a": 0}, {"a": 12.5}])
def test_groups_refuse_missing_or_garbled_needs(needs):
    with pytest.raises(MeasureError):
        counting.groups(needs)


# Ratio over whole periods

def test_exact_ratio_passes():
    assert counting.ratio_fault(outputs(5, 4, 4), clock(30), 4, SETTLE) is None
    assert counting.periods(outputs(5, 4, 4), clock(30), SETTLE) == [4, 4, 4]


def test_factor_of_two_fails_both_ways():
    assert counting.ratio_fault(outputs(5, 8, 4), clock(50), 4, SETTLE) == "periods of 8, 8, 8 input edges"
    assert counting.ratio_fault(outputs(5, 4, 7), clock(50), 8, SETTLE) is not None


def test_one_wrong_period_fails():
    edges = np.sort(np.append(outputs(5, 4, 4), clock(30)[11] + 0.3e-9))
    assert counting.ratio_fault(edges, clock(30), 4, SETTLE) == "periods of 4, 2, 2, 4 input edges"


def test_edges_within_settling_are_not_counted():
    early = np.append(clock(3)[0] + 0.3e-9, outputs(6, 4, 4))
    assert counting.periods(early, clock(30), SETTLE) == [4, 4, 4]


def test_too_few_periods_fail():
    assert counting.ratio_fault(outputs(5, 4, 3), clock(30), 4, SETTLE) == "2 whole output periods, 3 needed"
    assert counting.ratio_fault([], clock(30), 4, SETTLE) == "0 whole output periods, 3 needed"


def test_only_a_short_window_reads_as_short():
    # The dividers bench runs a setting again only for this reason, never for a wrong count
    assert counting.SHORT_WINDOW in counting.ratio_fault(outputs(5, 4, 3), clock(30), 4, SETTLE)
    assert counting.SHORT_WINDOW not in counting.ratio_fault(outputs(5, 5, 4), clock(40), 4, SETTLE)


@pytest.mark.parametrize("edges", [[1e-8, np.nan, 3e-8], [3e-8, 2e-8, 4e-8]])
def test_garbled_edges_raise(edges):
    with pytest.raises(MeasureError):
        counting.ratio_fault(np.array(edges), clock(30), 4, SETTLE)
