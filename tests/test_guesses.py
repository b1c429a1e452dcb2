"""Operating-point guesses carried from one deck to the next"""

import re
import shutil

import pytest

from irota import decks, ngspice

TABLE = """Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                        1.8
vctrl                                  {vctrl}
xbias.refa                              1.5904
xbias.xrref.rb                        0.655661
xfb_div.h1                            0.392506
xfb_div.x1.b                          -1.2e-05
xring.p0                                   1.8
vdd#branch                         -0.00824738


No. of Data Rows : 1314
"""


def table(vctrl=1.02807):
    return TABLE.format(vctrl=vctrl)


def pairs(card):
    """{node: volts} of a .nodeset card, continuation lines and all."""
    assert card.startswith(".nodeset ")
    return {name: float(volts) for name, volts in re.findall(r"v\(([^)]+)\)=(\S+)", card)}


# Operating point read from a log

def test_operating_point_reads_the_table():
    print("operating point: one table")
    points = decks.operating_point("Note: Starting dynamic gmin stepping\n" + table())
    assert points["vctrl"] == 1.02807
    assert points["xfb_div.x1.b"] == -1.2e-05
    assert points["xbias.xrref.rb"] == 0.655661
    assert not any("#" in name for name in points)
    assert len(points) == 7


def test_operating_point_takes_the_last_table():
    # A search prints one table for each trial, and its last trial is at the band and vctrl found
    points = decks.operating_point(table(0.85) + "secant_point = 0.85 289317000\n" + table(1.02807))
    assert points["vctrl"] == 1.02807
    points = decks.operating_point(table(1.02807) + table(0.85))
    assert points["vctrl"] == 0.85


def test_operating_point_without_a_table_fails():
    with pytest.raises(ngspice.SimulationError, match="no transient operating point"):
        decks.operating_point("No. of Data Rows : 1314\n")
    with pytest.raises(ngspice.SimulationError, match="no transient operating point"):
        decks.operating_point("")


def test_garbled_operating_point_fails():
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        decks.operating_point(table().replace("1.5904", "1.59O4"))
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        decks.operating_point(table().replace("xbias.refa                              1.5904", "xbias.refa"))
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        decks.operating_point(table().replace("1.5904", "1.5904 volts"))
    with pytest.raises(ngspice.SimulationError, match="no node table"):
        decks.operating_point(table().replace("----                                   -------\n", ""))


def test_empty_operating_point_fails():
    empty = "Initial Transient Solution\n---\n\nNode    Voltage\n----    -------\n\n"
    with pytest.raises(ngspice.SimulationError, match="lists no node"):
        decks.operating_point(empty)


# Nodeset cards

def test_nodeset_keeps_the_named_instances():
    print("nodeset: bias and divider of a search")
    card = decks.nodeset(decks.operating_point(table()), ("xbias", "xfb_div"))
    assert pairs(card) == {"xbias.refa": 1.5904, "xbias.xrref.rb": 0.655661, "xfb_div.h1": 0.392506,
                           "xfb_div.x1.b": -1.2e-05}


def test_nodeset_moves_nodes_down_a_level_and_skips_held_ones():
    points = decks.operating_point(table())
    card = decks.nodeset(points, ("xring", "xfb_div"), within="xtop.", skip={"xtop.xring.p0"})
    assert pairs(card) == {"xtop.xfb_div.h1": 0.392506, "xtop.xfb_div.x1.b": -1.2e-05}


def test_nodeset_of_nothing_fails():
    with pytest.raises(ngspice.SimulationError, match="no node inside xline"):
        decks.nodeset(decks.operating_point(table()), ("xline",))
    with pytest.raises(ValueError):
        decks.guesses([])


def test_long_cards_continue_on_new_lines():
    card = decks.guesses((f"x.n{i}", i / 10) for i in range(20))
    lines = card.rstrip("\n").split("\n")
    assert len(lines) == 3 and all(line.startswith("+ ") for line in lines[1:])
    assert pairs(card) == {f"x.n{i}": pytest.approx(i / 10) for i in range(20)}


# Idle line segments

def test_idle_segments_at_each_setting():
    print("idle segments: m = 1, 2 and 3")
    one = dict(decks.idle_segments(1, 1.8))
    assert {name: volts for name, volts in one.items() if "vb" in name} == {
        "xline.vbn_b": 0.0, "xline.vbc_b": 0.0, "xline.vbn_c": 0.0, "xline.vbc_c": 0.0}
    cells = sorted(int(name[len("xline.p"):]) for name in one if name.startswith("xline.p"))
    assert cells == list(range(11, 30))
    assert one["xline.n11"] == 1.8 and one["xline.p29"] == 1.8 and "xline.p10" not in one

    two = dict(decks.idle_segments(2, 1.71, "xtop.xline"))
    assert "xtop.xline.vbn_b" not in two and two["xtop.xline.vbc_c"] == 0.0
    assert "xtop.xline.p20" not in two and two["xtop.xline.p21"] == 1.71
    assert len(two) == 2 + 2 * 9
    assert decks.idle_segments(3, 1.8) == []


def test_idle_segments_of_an_unknown_setting_fail():
    for m in (0, 4):
        with pytest.raises(ValueError):
            decks.idle_segments(m, 1.8)


# The line from the ring's cells

def ring_points():
    """A ring held apart: every cell's p output at the supply and its n output at its low level."""
    points = {f"xring.p{cell}": 1.8 for cell in range(8)}
    points["xring.n0"] = 1.0
    points.update({f"xring.n{cell}": 0.90 + 0.01 * cell for cell in range(1, 8)})
    points.update({f"xring.xcell{cell}.tail": 0.70 + 0.01 * cell for cell in range(8)})
    points.update({"xring.xconv7.dn": 1.79, "xring.xconv7.tail": 0.92, "xring.xconv7.dp": 1.07,
                   "xring.xconv7.mid": 1.78, "xring.xconv7.fold": 0.41, "ck7": 1e-6, "ck0": 1.8})
    return points


def test_line_guesses_follow_the_ring():
    print("line guesses: m = 1 from a held ring")
    guesses = dict(decks.line_guesses(ring_points(), 1, 1.8))
    assert guesses["xline.p0"] == pytest.approx(0.94) and guesses["xline.p10"] == pytest.approx(0.94)
    assert guesses["xline.n10"] == 1.8 and guesses["xline.ln1"] == 1.8 and guesses["xline.lp0"] == 0.0
    assert guesses["xline.xcell10.tail"] == pytest.approx(0.735)
    assert guesses["xline.xlaunch.tail"] == pytest.approx(0.735)
    assert guesses["xline.xconvl1.dp"] == 1.07 and guesses["xline.xconv10.mid"] == 1.78
    assert guesses["xline.c0"] == 1e-6
    assert "xline.xcell11.tail" not in guesses and "xline.xconv11.dn" not in guesses
    assert guesses["xline.p11"] == 1.8 and guesses["xline.vbn_b"] == 0.0


def test_line_guesses_from_a_flat_ring():
    # An extracted ring is flat, so its inner nets read xring.xcell1_tail
    flat = {(name[:name.rindex(".")] + "_" + name[name.rindex(".") + 1:]
             if name.startswith(("xring.xcell", "xring.xconv")) else name): value for name, value in ring_points().items()}
    assert "xring.xcell3_tail" in flat and "xring.xconv7_fold" in flat
    assert dict(decks.line_guesses(flat, 1, 1.8)) == dict(decks.line_guesses(ring_points(), 1, 1.8))
    del flat["xring.xconv7_fold"]
    with pytest.raises(ngspice.SimulationError, match="xconv7.fold"):
        decks.line_guesses(flat, 1, 1.8)


def test_line_guesses_at_the_longest_setting():
    guesses = dict(decks.line_guesses(ring_points(), 3, 1.89, "xtop.xline"))
    assert guesses["xtop.xline.p29"] == pytest.approx(0.94)
    assert guesses["xtop.xline.xend2.tail"] == pytest.approx(0.735)
    assert guesses["xtop.xline.xcell27.tail"] == pytest.approx(0.735)
    assert "xtop.xline.xcell28.tail" not in guesses
    assert guesses["xtop.xline.c29"] == 1e-6 and guesses["xtop.xline.n0"] == 1.89
    assert not any("vbn_" in name for name in guesses)


def test_line_guesses_need_a_ring_held_apart():
    points = ring_points()
    points["xring.n0"] = 1.0
    assert decks.held_apart(points)
    points["xring.n0"], points["xring.p0"] = 1.8, 1.0
    assert not decks.held_apart(points)
    with pytest.raises(ngspice.SimulationError, match="not held apart"):
        decks.line_guesses(points, 1, 1.8)
    points["xring.n0"] = points["xring.p0"] = 1.3
    assert not decks.held_apart(points)
    del points["xring.p0"]
    with pytest.raises(ngspice.SimulationError, match="xring.p0"):
        decks.held_apart(points)


def test_line_guesses_need_a_ring():
    points = ring_points()
    del points["xring.xconv7.fold"]
    with pytest.raises(ngspice.SimulationError, match="xconv7.fold"):
        decks.line_guesses(points, 1, 1.8)
    with pytest.raises(ValueError):
        decks.line_guesses(ring_points(), 4, 1.8)


# The divider's guess for a search

class Runs:
    """Stand-in for ngspice.run that answers each deck from a list and records what it was given."""

    def __init__(self, answers):
        self.answers = list(answers)
        self.decks = []

    def __call__(self, deck, folder, name="run", timeout=None):
        self.decks.append((name, deck))
        answer = self.answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer


@pytest.fixture
def corner(monkeypatch):
    """Run as a hand run at the corner given, outside signoff."""
    for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)

    def at(name):
        monkeypatch.setenv("IROTA_CORNER", name)
    at("tt")
    return at


def test_guides_stop_at_the_cold_corner(corner, monkeypatch):
    print("guides: warm corners only")
    for name, wanted in (("tt", True), ("ss_hot", True), ("ff_cold", False), ("ss_cold", False)):
        corner(name)
        assert decks.guiding() is wanted
    monkeypatch.setenv("SIGNOFF_CORNER", "ff_cold")
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert decks.guiding() is False
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert decks.guiding() is True


def test_probe_of_a_clean_start_guides_the_divider(tmp_path, monkeypatch):
    runs = Runs([table()])
    monkeypatch.setattr(ngspice, "run", runs)
    card = decks.divider_probe(8, 1, 1.8, decks.forced(1.8), tmp_path)
    assert set(pairs(card)) == {"xfb_div.h1", "xfb_div.x1.b"}
    assert decks.QUICK_FALLBACK in runs.decks[0][1]


def test_probe_that_fell_back_or_failed_gives_no_guide(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", Runs(["Note: Transient op started\n" + table()]))
    assert decks.divider_probe(8, 1, 1.8, decks.forced(1.8), tmp_path) == ""
    monkeypatch.setattr(ngspice, "run", Runs([ngspice.SimulationError("Timestep too small")]))
    assert decks.divider_probe(8, 1, 1.8, decks.forced(1.8), tmp_path) == ""


def test_probe_without_a_table_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ngspice, "run", Runs(["No. of Data Rows : 3\n"]))
    with pytest.raises(ngspice.SimulationError, match="no transient operating point"):
        decks.divider_probe(8, 1, 1.8, decks.forced(1.8), tmp_path)


SEARCH = ("secant_point = 0.85 289000000\nsecant_point = 1.0 311000000\n"
          "search_band = 0\nsearch_vctrl = 1.0\nsearch_mhz = 312.5\n")
STARTS = ["* forced\n", "* kicked\n", "* last\n"]


def test_search_guides_its_probed_start(tmp_path, monkeypatch, corner):
    print("search: the guide goes with the probed start only")
    runs = Runs([table(), "Note: Transient op started\n", SEARCH])
    monkeypatch.setattr(ngspice, "run", runs)
    band, vctrl, slope, _ = decks.find_lock(8, 1, 1.8, tmp_path, starts=STARTS)
    assert (band, vctrl) == (0, 1.0)
    assert slope == pytest.approx(22e6 / 0.15)
    assert [name for name, _ in runs.decks] == ["probe1", "search", "search"]
    first, second = runs.decks[1][1], runs.decks[2][1]
    assert ".nodeset v(xfb_div.h1)=0.392506" in first and "* forced" in first
    assert ".nodeset" not in second and "* kicked" in second


def test_search_skips_a_start_whose_probe_fell_back(tmp_path, monkeypatch, corner):
    runs = Runs(["Note: Transient op started\n" + table(), table(), SEARCH])
    monkeypatch.setattr(ngspice, "run", runs)
    decks.find_lock(8, 1, 1.8, tmp_path, starts=STARTS)
    assert [name for name, _ in runs.decks] == ["probe1", "probe2", "search"]
    assert "* kicked" in runs.decks[1][1] and "* kicked" in runs.decks[2][1] and ".nodeset" in runs.decks[2][1]


def test_search_keeps_the_last_start_when_every_probe_fell_back(tmp_path, monkeypatch, corner):
    # The last start runs alone and unguided, with the configured fallback
    fell = "Note: Transient op started\n" + table()
    runs = Runs([fell, fell, SEARCH])
    monkeypatch.setattr(ngspice, "run", runs)
    decks.find_lock(8, 1, 1.8, tmp_path, starts=STARTS)
    assert [name for name, _ in runs.decks] == ["probe1", "probe2", "search"]
    last = runs.decks[2][1]
    assert "* last" in last and ".nodeset" not in last and decks.QUICK_FALLBACK not in last


def test_single_start_is_probed_and_guided(tmp_path, monkeypatch, corner):
    runs = Runs([table(), SEARCH])
    monkeypatch.setattr(ngspice, "run", runs)
    decks.find_lock(8, 1, 1.8, tmp_path)
    assert [name for name, _ in runs.decks] == ["probe1", "search"]
    assert ".nodeset" in runs.decks[1][1] and decks.QUICK_FALLBACK not in runs.decks[1][1]


def test_cold_search_runs_every_start_unprobed(tmp_path, monkeypatch, corner):
    corner("ff_cold")
    runs = Runs(["Note: Transient op started\n", SEARCH])
    monkeypatch.setattr(ngspice, "run", runs)
    decks.find_lock(8, 1, 1.89, tmp_path, starts=STARTS)
    assert [name for name, _ in runs.decks] == ["search", "search"]
    assert all(".nodeset" not in deck for _, deck in runs.decks)
    assert "* forced" in runs.decks[0][1] and "* kicked" in runs.decks[1][1]


# The card in ngspice

def test_nodeset_picks_the_state_of_a_latch(tmp_path):
    # Two inverters in a loop have two stable states, and a guess decides which one Newton finds
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    print("nodeset: a latch in both states")

    def latch(card):
        return f"""Latch with a guess
Vdd vdd 0 1.8
Ba a1 0 V = 0.9 - 0.9*tanh(8*(v(b) - 0.9))
Ra a1 a 1k
Bb b1 0 V = 0.9 - 0.9*tanh(8*(v(a) - 0.9))
Rb b1 b 1k
Ca a 0 10f
Cb b 0 10f
{card}.control
tran 10p 20p
.endc
.end
"""
    for high, low in (("a", "b"), ("b", "a")):
        card = decks.guesses([(f"{high}", 1.8), (f"{low}", -0.05)])
        log = ngspice.run(latch(card), tmp_path, f"latch_{high}")
        points = decks.operating_point(log)
        assert points[high] == pytest.approx(1.8, abs=1e-3)
        assert points[low] == pytest.approx(0.0, abs=1e-3)
