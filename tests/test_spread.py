"""Tap path spread known answers"""

import numpy as np
import pytest

from irota import spread
from irota.measure import MeasureError

STEP = 200e-12
TAPS = 10


def path(cells=None, converter=None, mux=None, buffer=None):
    """Tap times at each stage: a 200 ps line, then stages of fixed delay plus per-tap extras."""
    extra = {name: np.zeros(TAPS) if value is None else np.asarray(value, dtype=float)
             for name, value in zip(spread.STAGES, (cells, converter, mux, buffer))}
    times = {"cells": 1e-9 + STEP * np.arange(TAPS) + extra["cells"]}
    for name, delay in zip(spread.STAGES[1:], (120e-12, 30e-12, 90e-12)):
        times[name] = times[list(times)[-1]] + delay + extra[name]
    return times


def bump(tap, size):
    values = np.zeros(TAPS)
    values[tap] = size
    return values


# Known answers

def test_an_ideal_path_has_no_error_at_any_stage():
    figures = spread.stage_spread(path(), STEP)
    assert list(figures) == list(spread.STAGES)
    for figure in figures.values():
        assert figure.error == pytest.approx(0, abs=1e-18)
        assert figure.added == pytest.approx(0, abs=1e-18)


def test_a_late_converter_on_one_tap_shows_from_the_converter_on():
    figures = spread.stage_spread(path(converter=bump(4, 5e-12)), STEP)
    assert figures["cells"].error == pytest.approx(0, abs=1e-18)
    for name in ("converter", "mux", "buffer"):
        assert figures[name].error == pytest.approx(5e-12, rel=1e-9)
    assert figures["converter"].index == 3
    assert figures["converter"].added == pytest.approx(5e-12, rel=1e-9)
    assert figures["mux"].added == pytest.approx(0, abs=1e-18)
    assert figures["buffer"].added == pytest.approx(0, abs=1e-18)


def test_sigma_of_a_stage_is_that_of_its_own_delay():
    extra = np.tile([1e-12, -1e-12], TAPS // 2)
    figures = spread.stage_spread(path(mux=extra), STEP)
    assert figures["mux"].sigma == pytest.approx(np.std(extra, ddof=1), rel=1e-9)
    assert figures["mux"].added == pytest.approx(2e-12, rel=1e-9)
    assert figures["converter"].sigma == pytest.approx(0, abs=1e-18)


def test_cells_alone_give_the_worst_step_against_the_target():
    cells = bump(6, -3e-12)
    figures = spread.stage_spread(path(cells=cells), STEP)
    assert figures["cells"].error == pytest.approx(3e-12, rel=1e-9)
    assert figures["cells"].index in (5, 6)
    assert figures["buffer"].error == pytest.approx(3e-12, rel=1e-9)
    assert figures["converter"].added == pytest.approx(0, abs=1e-18)


def test_a_factor_of_two_in_the_target_is_caught():
    figures = spread.stage_spread(path(), 2 * STEP)
    assert figures["buffer"].error == pytest.approx(STEP, rel=1e-9)


def test_unequal_taps_pick_the_worst_in_both_orders():
    small, large = bump(2, 2e-12), bump(7, -6e-12)
    forward = spread.stage_spread(path(converter=small + large), STEP)["converter"]
    backward = spread.stage_spread(path(converter=(small + large)[::-1]), STEP)["converter"]
    assert forward.error == pytest.approx(6e-12, rel=1e-9)
    assert backward.error == pytest.approx(6e-12, rel=1e-9)
    assert forward.added == pytest.approx(6e-12, rel=1e-9)
    assert backward.added == pytest.approx(6e-12, rel=1e-9)
    assert forward.index in (6, 7) and backward.index in (1, 2)


def test_tap_edges_take_the_first_edge_in_the_window():
    edges = [np.array([0.5e-9, 1.2e-9, 3e-9]), np.array([1.4e-9]), np.array([1.1e-9, 1.3e-9])]
    np.testing.assert_allclose(spread.tap_edges(edges, 1e-9, 2e-9), [1.2e-9, 1.4e-9, 1.1e-9])


# Garbled input

def test_a_swapped_stage_raises():
    times = path()
    swapped = {"cells": times["cells"], "mux": times["mux"], "converter": times["converter"]}
    with pytest.raises(MeasureError, match="not after its input"):
        spread.stage_spread(swapped, STEP)


def test_a_falling_edge_taken_before_its_input_raises():
    times = path()
    times["converter"] = times["converter"].copy()
    times["converter"][5] = times["cells"][5] - 40e-12
    with pytest.raises(MeasureError, match="tap 5"):
        spread.stage_spread(times, STEP)


def test_a_truncated_stage_raises():
    times = path()
    times["mux"] = times["mux"][:-1]
    with pytest.raises(MeasureError, match="9 taps against 10"):
        spread.stage_spread(times, STEP)


def test_a_missing_edge_raises():
    edges = [np.array([1.2e-9]), np.array([], dtype=float), np.array([1.6e-9])]
    with pytest.raises(MeasureError, match="tap 1 has no edge"):
        spread.tap_edges(edges, 1e-9, 2e-9)


def test_a_nan_edge_raises():
    times = path()
    times["buffer"] = times["buffer"].copy()
    times["buffer"][3] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        spread.stage_spread(times, STEP)


def test_too_few_taps_and_a_bad_target_raise():
    with pytest.raises(MeasureError, match="at least 3 taps"):
        spread.stage_spread({"cells": [1e-9, 1.2e-9]}, STEP)
    with pytest.raises(MeasureError, match="positive"):
        spread.stage_spread(path(), 0.0)


def test_out_of_order_names_each_stage_and_tap():
    cells = np.arange(10) * 200e-12
    converter = cells + 100e-12
    mux = converter + 30e-12
    buffer = mux + 50e-12

    # Take tap 5's mux input from the node one cell earlier, as a wiring slip would
    mux_slipped = mux.copy()
    mux_slipped[5] -= 200e-12
    stages = {"cells": cells, "converter": converter, "mux": mux_slipped, "buffer": buffer}
    assert spread.out_of_order(stages) == [("mux", 5)]
    assert spread.out_of_order({"cells": cells, "converter": converter, "mux": mux, "buffer": buffer}) == []


def test_out_of_order_in_both_orders():
    cells = np.arange(10) * 200e-12
    early = cells + 50e-12
    early[2] = cells[2] - 1e-12
    late = cells + 50e-12
    late[7] = cells[7]
    assert spread.out_of_order({"cells": cells, "converter": early}) == [("converter", 2)]
    assert spread.out_of_order({"cells": cells, "converter": late}) == [("converter", 7)]


def test_out_of_order_refuses_garbled_input():
    cells = np.arange(10) * 200e-12
    with pytest.raises(MeasureError):
        spread.out_of_order({})
    with pytest.raises(MeasureError):
        spread.out_of_order({"cells": cells, "converter": cells[:9] + 1e-12})
    with pytest.raises(MeasureError):
        spread.out_of_order({"cells": cells, "converter": np.full(10, np.nan)})


def test_scaled_cells_stretch_only_the_cells():
    print("scaled cells: 200 ps cells at a factor of 1.01, converter delays kept")
    stages = {"cells": np.array([0, 200, 400]) * 1e-12, "converter": np.array([50, 260, 455]) * 1e-12,
              "buffer": np.array([80, 300, 480]) * 1e-12}
    scaled = spread.scaled_cells(stages, 1.01)
    assert scaled["cells"] == pytest.approx(np.array([0, 202, 404]) * 1e-12, abs=1e-16)
    assert scaled["converter"] == pytest.approx(np.array([50, 262, 459]) * 1e-12, abs=1e-16)
    assert scaled["buffer"] == pytest.approx(np.array([80, 302, 484]) * 1e-12, abs=1e-16)

    # A slow ring shrinks the cells' part the other way
    slow = spread.scaled_cells(stages, 0.99)
    assert np.diff(slow["cells"]) == pytest.approx([198e-12, 198e-12], abs=1e-16)


def test_scaled_cells_refuse_bad_input():
    stages = {"cells": [0.0, 2e-10, 4e-10], "buffer": [1e-10, 3e-10, 5e-10]}
    with pytest.raises(MeasureError, match="outside 0.9 to 1.1"):
        spread.scaled_cells(stages, 1.2)
    with pytest.raises(MeasureError, match="first stage"):
        spread.scaled_cells({"buffer": stages["buffer"], "cells": stages["cells"]}, 1.0)
    with pytest.raises(MeasureError):
        spread.scaled_cells({"cells": stages["cells"], "buffer": [1e-10, 3e-10]}, 1.0)
    with pytest.raises(MeasureError, match="NaN"):
        spread.scaled_cells({"cells": [0.0, float("nan"), 4e-10]}, 1.0)
