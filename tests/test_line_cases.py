"""Line netlists of the design review's cases"""

import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from irota import ngspice

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("line_bench", ROOT / "benches" / "line.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def test_offset_sits_in_one_cell_input():
    text = bench.with_offset(bench.line_text())
    assert "Xcell5 p4_offset n4 p5 n5 " in text
    assert re.search(r"^Voffset p4_offset p4 dc 0.002$", text, re.M)
    # The converter on node 4 and cell 4's output stay on p4 itself
    assert "Xcell4 p3 n3 p4 n4 " in text and re.search(r"^Xconv4 p4 n4 ", text, re.M)
    assert text.index("Voffset") < text.index(".ends line")


def test_offset_of_a_missing_cell_fails():
    with pytest.raises(ngspice.SimulationError, match="cell 40"):
        bench.with_offset(bench.line_text(), cell=40)


def test_rails_reach_every_cell_and_converter():
    print("line rails: every delay cell and converter on its own rail tap")
    text = bench.with_rails(bench.line_text(), ohms={"vdd": 0.1, "vss": 0.05})
    cells = re.findall(r"^X\S+ .* (\S+) (\S+) (delay_cell|converter)$", text, re.M)
    assert len(cells) == 32 + 32
    assert all(supply.startswith("vdd_r") and ground.startswith("vss_r") for supply, ground, _ in cells)
    assert re.search(r"^Xcell1 p0 n0 p1 n1 vbn_a vbp vdd_r3 vss_r3 delay_cell$", text, re.M)
    assert re.search(r"^Xconv1 p1 n1 c1 vbc vdd_r3 vss_r3 converter$", text, re.M)
    # 31 links and two half feeds on each rail, so a cell in the middle sees two paths to its supply
    resistors = re.findall(r"^R(vdd|vss)_\S+ \S+ \S+ (\S+)$", text, re.M)
    assert len(resistors) == 2 * (31 + 2)
    assert sorted({float(value) for rail, value in resistors if rail == "vdd"}) == [0.05, 0.1]
    assert sorted({float(value) for rail, value in resistors if rail == "vss"}) == [0.025, 0.05]


def test_rails_refuse_a_cell_with_no_place():
    text = bench.line_text().replace("Xlead1 ", "Xspare ")
    with pytest.raises(ngspice.SimulationError, match="Xspare"):
        bench.with_rails(text)


def test_rail_resistance_is_that_of_the_strap():
    # One pitch of a 20 um strap is under a square, and the thicker metal5 ground is the lower
    for rail in ("vdd", "vss"):
        assert bench.RAIL_OHMS[rail] == pytest.approx(bench.SHEET_OHMS[rail] * bench.PITCH_UM / bench.RAIL_WIDTH_UM)
    assert bench.RAIL_OHMS["vss"] < bench.RAIL_OHMS["vdd"] < 0.047


# Figures of the cases

NOMINAL = [200.0, 200.2, 199.9, 200.1, 200.0, 199.8, 200.3, 200.0, 199.9]


def test_uneven_change_drops_the_shared_part():
    # Every step 0.6 ps slower and step 2 another 0.3 ps: 0.3 less its share of the mean
    changed = [step + 0.6 for step in NOMINAL]
    changed[2] += 0.3
    assert bench.uneven_change(changed, NOMINAL) == pytest.approx(0.3 * 8 / 9)
    assert bench.uneven_change(NOMINAL, changed) == pytest.approx(0.3 * 8 / 9)
    assert bench.uneven_change([step + 0.6 for step in NOMINAL], NOMINAL) == pytest.approx(0.0, abs=1e-12)


def test_step_moves_at_one_cell():
    changed = list(NOMINAL)
    changed[4] += 0.55
    changed[3] -= 0.04
    assert bench.step_moves(changed, NOMINAL, 4) == pytest.approx((0.55, 0.04))
    # The other order gives the same sizes
    assert bench.step_moves(NOMINAL, changed, 4) == pytest.approx((0.55, 0.04))
    assert bench.step_moves(changed, NOMINAL, 3) == pytest.approx((0.04, 0.55))


def test_case_figures_refuse_garbled_steps():
    with pytest.raises(bench.measure.MeasureError):
        bench.uneven_change(NOMINAL[:8], NOMINAL)
    with pytest.raises(bench.measure.MeasureError):
        bench.step_moves(NOMINAL, NOMINAL, 9)
    with pytest.raises(bench.measure.MeasureError):
        bench.uneven_change([float("nan")] + NOMINAL[1:], NOMINAL)


class Wave:
    def __init__(self, time, vectors):
        self.time, self.vectors = np.asarray(time), {name: np.asarray(values) for name, values in vectors.items()}

    def __getitem__(self, name):
        return self.vectors[name]


def test_rail_spread_of_settled_means():
    time = np.linspace(0, 10e-9, 11)
    # Tap a settles at 1.0 mV after a start transient, tap b at 0.6 mV, tap c at 0.8 mV
    taps = {"a": np.where(time > 2e-9, 1.0e-3, 5e-3), "b": np.full(11, 0.6e-3), "c": np.full(11, 0.8e-3)}
    assert bench.rail_spread(Wave(time, taps), ["a", "b", "c"], 2e-9) == pytest.approx(0.4e-3)
    assert bench.rail_spread(Wave(time, taps), ["c", "b", "a"], 2e-9) == pytest.approx(0.4e-3)
    with pytest.raises(bench.measure.MeasureError, match="no d"):
        bench.rail_spread(Wave(time, taps), ["a", "d"], 2e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.rail_spread(Wave(time, taps), ["a", "b"], 20e-9)
    with pytest.raises(bench.measure.MeasureError):
        bench.rail_spread(Wave(time, {**taps, "b": np.full(11, np.nan)}), ["a", "b"], 2e-9)
