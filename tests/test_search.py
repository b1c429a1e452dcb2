"""Band and vctrl search on small oscillator decks"""

import re
import shutil

import pytest

from irota import decks, ngspice

TARGET = 312.5e6


def oscillator(search, unit=200e6, ratio=1.2, extra=""):
    """A deck whose ck0 runs at unit * ratio**band * (0.6 + vctrl)/1.45, with the search's sources."""
    band = "((v(band0) > 0.9) + 2*(v(band1) > 0.9) + 4*(v(band2) > 0.9))"
    return f"""Search test oscillator
Vvctrl vctrl 0 dc 0.85
Vband0 band0 0 dc 0
Vband1 band1 0 dc 0
Vband2 band2 0 dc 0
Bosc osc 0 V = 0.9 + 0.9*sin(6.2831853*{unit}*pow({ratio}, {band})*(0.6 + v(vctrl))/1.45*time)
Rosc osc ck0 1k
Cosc ck0 0 10f
{extra}
.control
{search}
.endc
.end
"""


@pytest.fixture(autouse=True)
def simulator():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_search_finds_band_and_vctrl(tmp_path):
    print("search: known oscillator, target 312.5 MHz")
    log = ngspice.run(oscillator(decks.search(TARGET, 1.8)), tmp_path, "search")
    found = ngspice.values(log)

    # Band 2 runs at 288 MHz at 0.85 V and band 3 at 345.6 MHz, so band 2 is nearer
    assert found["search_band"] == 2
    assert found["search_vctrl"] == pytest.approx(312.5 * 1.45 / 288 - 0.6, abs=1e-3)
    assert found["search_mhz"] == pytest.approx(312.5, rel=2e-4)

    # The band trials 4, 2 and 3 hold both bands around the target, so only the secant adds analyses
    secants = re.findall(r"(?m)^secant_point = ", log)
    assert log.count("Initial Transient Solution") == 3 + len(secants) - 1

    # Every trial ran at least 90% of the target, so each one stopped at its pause
    assert log.count("No. of Data Rows") == 0


def test_search_measures_band_zero_itself(tmp_path):
    # Band 0 runs at 300 MHz at 0.85 V and band 1 at 360 MHz, so every trial fails and band 0 is nearer
    log = ngspice.run(oscillator(decks.search(TARGET, 1.8), unit=300e6), tmp_path, "search")
    found = ngspice.values(log)
    assert found["search_band"] == 0
    assert found["search_vctrl"] == pytest.approx(312.5 * 1.45 / 300 - 0.6, abs=1e-3)
    secants = re.findall(r"(?m)^secant_point = ", log)
    assert log.count("Initial Transient Solution") == 4 + len(secants) - 1


def test_search_takes_the_upper_band_when_nearer(tmp_path):
    # Band 2 runs at 290.4 MHz and band 3 at 319.4 MHz at 0.85 V, so the upper band is nearer
    log = ngspice.run(oscillator(decks.search(TARGET, 1.8), unit=240e6, ratio=1.1), tmp_path, "search")
    assert ngspice.values(log)["search_band"] == 3


def test_slow_trial_runs_on_past_its_pause(tmp_path):
    # Band 0 runs at 200 MHz at 0.85 V, 64% of the target, so its trial resumes to the whole window
    print("search: a trial far below the target runs on")
    log = ngspice.run(oscillator(decks.search(TARGET, 1.8), unit=200e6, ratio=1.8), tmp_path, "search")
    found = ngspice.values(log)
    assert found["search_band"] == 1
    first = re.search(r"(?m)^secant_point = (\S+) (\S+)$", log)
    assert float(first.group(2)) == pytest.approx(200e6 * 1.8, rel=2e-3)
    trials = log.split("Initial Transient Solution")[1:]
    assert len(trials) >= 4

    # Band trials 4 and 2 run far above the target and pause, band 1 at 360 MHz too, band 0 runs on
    finished = ["No. of Data Rows" in trial for trial in trials[:4]]
    assert finished == [False, False, False, True]


def test_trial_measures_the_same_paused_or_whole(tmp_path):
    # A 300 MHz ring gives its sixth edge after 20 ns by 40.01 ns, so a pause at 45 ns holds it
    print("search: one trial paused and one run whole")
    for pause, whole in ((45e-9, False), (100e-9, True), (35e-9, True)):
        lines = decks.paused("v(ck0)", 0.9, 20e-9, 5, pause, 50e-9, "the test")
        log = ngspice.run(oscillator(lines + "let hertz = 5/(edge_b - edge_a)\nprint hertz\n", unit=300e6),
                          tmp_path, "trial")
        assert ngspice.values(log)["hertz"] == pytest.approx(300e6, rel=1e-3)
        assert ("No. of Data Rows" in log) == whole


def test_search_stops_at_an_aborted_analysis(tmp_path):
    # Two unequal sources in parallel make every transient abort at its operating point
    broken = "Vloop1 loop 0 dc 1\nVloop2 loop 0 dc 2"
    with pytest.raises(ngspice.SimulationError, match="aborted|failed|stopped"):
        ngspice.run(oscillator(decks.search(TARGET, 1.8), extra=broken), tmp_path, "search")
    log = (tmp_path / "search.log").read_text()
    assert len(re.findall(r"simulation\(s\) aborted", log)) == 1
    assert "search stopped" in log
    assert "search_vctrl" not in log


def test_search_stops_at_a_failed_measure(tmp_path):
    # A unit of zero leaves ck0 flat, so no edge is ever found
    with pytest.raises(ngspice.SimulationError, match="search stopped: no edges found at band 4"):
        ngspice.run(oscillator(decks.search(TARGET, 1.8), unit=0), tmp_path, "search")
    log = (tmp_path / "search.log").read_text()
    assert log.count("No. of Data Rows") == 1


def test_search_holds_vctrl_in_its_window(tmp_path):
    # Every band runs at 200 MHz at 0.85 V and 248 MHz at 1.2 V, so the target needs 1.67 V
    with pytest.raises(ngspice.SimulationError, match="outside its window in band 7"):
        ngspice.run(oscillator(decks.search(TARGET, 1.8), ratio=1.0), tmp_path, "search")
    log = (tmp_path / "search.log").read_text()
    tried = [float(volts) for volts in re.findall(r"(?m)^secant_point = (\S+) ", log)]
    assert tried and max(tried) <= 1.2 and min(tried) >= 0.5


def test_trim_reaches_the_target(tmp_path):
    # Band 2 at 288 MHz per 1.45 V of (0.6 + vctrl), slope 198.6 MHz/V
    print("trim: known oscillator from 0.90 V")
    lines = "set vnow = 0.9\nalter Vvctrl dc = 0.9\n" + decks.correct(TARGET, 1.8, 198.6e6, tries=4)
    deck = oscillator(lines).replace("Vband1 band1 0 dc 0", "Vband1 band1 0 dc 1.8")
    log = ngspice.run(deck, tmp_path, "trim")
    trims = [value for name, value in ngspice.values_all(log) if name == "trim_hz"]
    assert trims[-1] == pytest.approx(TARGET, rel=1e-4)
    assert trims[0] == pytest.approx(288e6 * 1.5 / 1.45, rel=1e-3)


def test_trim_stops_at_an_aborted_analysis(tmp_path):
    lines = "set vnow = 0.9\n" + decks.correct(TARGET, 1.8, 198.6e6)
    deck = oscillator(lines, extra="Vloop1 loop 0 dc 1\nVloop2 loop 0 dc 2")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, "trim")
    log = (tmp_path / "trim.log").read_text()
    assert len(re.findall(r"simulation\(s\) aborted", log)) == 1
    assert "trim_hz" not in log


def test_given_band_skips_the_band_search(tmp_path):
    # Band 3 runs at 345.6 MHz at 0.85 V, above the target, and the search would pick band 2
    log = ngspice.run(oscillator(decks.search(TARGET, 1.8, band=3)), tmp_path, "search")
    found = ngspice.values(log)
    assert found["search_band"] == 3
    assert found["search_vctrl"] == pytest.approx(312.5 * 1.45 / 345.6 - 0.6, abs=1e-3)
    first = re.search(r"(?m)^secant_point = (\S+) (\S+)$", log)
    assert float(first.group(2)) == pytest.approx(345.6e6, rel=2e-3)


def flat(search, hertz):
    """A deck whose ck0 runs at hertz whatever vctrl and the band, with the search's sources."""
    return f"""Search test flat oscillator
Vvctrl vctrl 0 dc 0.85
Vband0 band0 0 dc 0
Vband1 band1 0 dc 0
Vband2 band2 0 dc 0
Bosc osc 0 V = 0.9 + 0.9*sin(6.2831853*{hertz}*time)
Rosc osc ck0 1k
Cosc ck0 0 10f
.control
{search}
.endc
.end
"""


def test_search_ends_within_acceptance_when_the_slope_is_lost(tmp_path):
    # 0.05% fast and flat in vctrl: the first secant step finds no slope, and the point is accepted
    log = ngspice.run(flat(decks.search(TARGET, 1.8), TARGET * 1.0005), tmp_path, "search")
    found = ngspice.values(log)
    assert found["search_mhz"] == pytest.approx(TARGET * 1.0005 / 1e6, rel=2e-4)
    assert "search stopped" not in log


def test_search_stops_when_the_slope_is_lost_far_from_the_target(tmp_path):
    # 1% fast and flat in vctrl, outside the 0.1% acceptance
    with pytest.raises(ngspice.SimulationError, match="does not speed up"):
        ngspice.run(flat(decks.search(TARGET, 1.8), TARGET * 1.01), tmp_path, "search")
