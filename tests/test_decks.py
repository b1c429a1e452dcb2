"""Plain bench decks run by hand"""

import subprocess
import sys

import pytest

from irota import bands, corners, ngspice

DECKS = ["resistors", "filter_preset", "tap_path"]


# Corner table

def test_corner_table_imports_neither_runner_nor_bands():
    code = "import sys, irota.corners; print(sorted(name for name in sys.modules if name.startswith('irota')))"
    done = subprocess.run([sys.executable, "-c", code], cwd=ngspice.ROOT, capture_output=True, text=True, check=True)
    print(f"modules after importing irota.corners: {done.stdout.strip()}")
    assert done.stdout.strip() == "['irota', 'irota.corners']"


def test_every_module_shares_one_table_and_header():
    assert ngspice.CORNERS is corners.CORNERS and ngspice.CROSSINGS is corners.CROSSINGS
    assert bands.CROSSINGS is corners.CROSSINGS and bands.header is corners.header
    assert ngspice.SimulationError is corners.SimulationError
    assert set(corners.CROSSINGS) <= set(corners.CORNERS)
    assert {"tt", "ss_hot", "ff_cold"} <= set(corners.CORNERS)


def test_hand_header_follows_the_corner(monkeypatch, tmp_path):
    library = tmp_path / "kit.lib.spice"
    library.write_text(".lib ff\n.param corner=2\n.include parameters_res_nom.spice\n.endl ff\n")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("IROTA_CORNER", "ff_cold")
    monkeypatch.setattr(corners, "LIBRARY", library)
    text = ngspice.header()
    assert "parameters_res_low.spice" in text and ".temp -40" in text and ".param vdd=1.89" in text


# Deck assembly

def test_deck_blocks_are_found_in_order_inside_subcircuits_and_not_in_control():
    text = ("\n.subckt node a vdd vss\nXd a a a vss vss d vdd vss tap_mux\n.ends\n"
            "Xm a b c vdd vss y vdd vss tap_mux\nXb y t vdd vss trig_buf\nXi a b vdd vss drive\n"
            "Xr a 0 0 sky130_fd_pr__res_high_po w=1 l=10\n.control\nxbad a filter\n.endc\n")
    assert ngspice.deck_blocks(text) == ["tap_mux", "trig_buf"]


@pytest.mark.parametrize("name", DECKS)
def test_deck_keeps_its_title_first_and_includes_its_blocks(name, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    path = ngspice.ROOT / "benches" / f"{name}.sp"
    lines = ngspice.deck(path).split("\n")
    print(f"{name}: {lines[0]}")
    assert lines[0] == path.read_text().split("\n")[0] and lines[0].startswith("* ")
    assert lines[1:3] == ['.include "/run/header.spice"', '.include "/run/cells.spice"']


def test_failed_measure_is_found():
    log = "rise1 = 1e-10\n meas tran fall1 trig v(a) val=half fall=1 td=2.5n targ v(b) val=half fall=1 failed!\n"
    assert ngspice.FAILED_MEASURE.findall(log) == ["fall1"]


# Hand run

def test_resistor_deck_runs_by_hand_at_typical(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("IROTA_CORNER", "tt")
    figures = dict(ngspice.run_deck(ngspice.ROOT / "benches" / "resistors.sp"))
    print(f"resistors at tt: {figures}")
    for kind in ("xhigh_po", "high_po"):
        assert figures[f"res_{kind}_kohm"] == pytest.approx(figures[f"res_{kind}_kohm_27c"])
        assert figures[f"res_{kind}_ratio"] == pytest.approx(1.0)
        assert figures[f"res_{kind}_shift_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["res_xhigh_po_kohm"] > figures["res_high_po_kohm"] > 0
