"""Line netlists of the design review's cases"""

import importlib.util
import re
from pathlib import Path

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
