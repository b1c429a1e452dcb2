"""Logic bench: results, reset test output and output traces"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import logic_cases  # noqa: E402
from logic_trace import RESET, decode, overlaps, rises, trials, window  # noqa: E402

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def case_xml(name, outcome="", sim_ns=17299.2, wall_s=0.56):
    """One test case as the cocotb regression writes it."""
    body = {"failure": '<failure message="locked did not rise" />', "error": '<error message="crash" />',
            "skipped": '<skipped message="Test was skipped" />', "": ""}[outcome]
    return (f'<testcase classname="logic_tests" name="{name}" time="{wall_s}">{body}<properties>'
            f'<property name="cocotb" value="True" /><property name="sim_time_unit" value="ns" />'
            f'<property name="sim_time_duration" value="{sim_ns}" /></properties></testcase>')


def results(tmp_path, cases):
    path = tmp_path / "results.xml"
    path.write_text('<?xml version="1.0" encoding="utf-8"?>\n<testsuites name="cocotb tests">'
                    f'<testsuite name="logic_tests" tests="{len(cases)}">{"".join(cases)}</testsuite></testsuites>')
    return path


# Reset test output

def test_reset_count_is_read():
    assert bench.parse_reset("reset test: 400 cycles checked after reset\nunknown_outputs = 3\n") == 3
    assert bench.parse_reset("unknown_outputs = 0\n") == 0
    assert bench.parse_reset("unknown_outputs = 17\n") == 17


@pytest.mark.parametrize("text", ["", "reset test: 400 cycles checked after reset\n", "unknown_outputs = x\n",
                                  "unknown_outputs = -1\n", "unknown_outputs = 2.5\n", "unknown_outputs =\n",
                                  "unknown_outputs = 0\nunknown_outputs = 0\n"])
def test_missing_or_garbled_reset_count_raises(text):
    with pytest.raises(bench.BenchError):
        bench.parse_reset(text)


# Results file

def test_results_are_read_in_the_expected_order(tmp_path):
    path = results(tmp_path, [case_xml("b", "failure", 32870.4, 0.63), case_xml("a", sim_ns=17299.2),
                              case_xml("c", "error"), case_xml("d", "skipped")])
    cases = bench.parse_results(path, ["a", "b", "c", "d"])
    assert [case.name for case in cases] == ["a", "b", "c", "d"]
    assert [case.passed for case in cases] == [True, False, False, False]
    assert cases[0].sim_ns == pytest.approx(17299.2)
    assert cases[1].sim_ns == pytest.approx(32870.4) and cases[1].wall_s == pytest.approx(0.63)
    assert cases[1].reason == "locked did not rise"


@pytest.mark.parametrize("order", [["pass", "fail"], ["fail", "pass"]])
def test_one_failure_counts_in_either_order(tmp_path, order):
    path = results(tmp_path, [case_xml(name, "failure" if name == "fail" else "") for name in order])
    cases = bench.parse_results(path, ["pass", "fail"])
    assert [case.passed for case in cases] == [True, False]
    assert sum(not case.passed for case in cases) == 1


def test_missing_results_file_raises(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.parse_results(tmp_path / "results.xml", ["a"])


def test_truncated_results_file_raises(tmp_path):
    path = results(tmp_path, [case_xml("a"), case_xml("b")])
    path.write_text(path.read_text()[:200])
    with pytest.raises(bench.BenchError):
        bench.parse_results(path, ["a", "b"])


@pytest.mark.parametrize("cases, expected", [
    (["a"], ["a", "b"]),
    (["a", "b", "c"], ["a", "b"]),
    (["a", "a", "b"], ["a", "b"]),
    ([], ["a"]),
])
def test_fewer_more_or_repeated_cases_raise(tmp_path, cases, expected):
    with pytest.raises(bench.BenchError):
        bench.parse_results(results(tmp_path, [case_xml(name) for name in cases]), expected)


def test_case_without_simulated_time_raises(tmp_path):
    path = results(tmp_path, ['<testcase classname="logic_tests" name="a" time="0.5"><properties /></testcase>'])
    with pytest.raises(bench.BenchError):
        bench.parse_results(path, ["a"])


def test_case_table():
    names = logic_cases.names()
    assert len(names) == 17 * 3 + 2 * 3 + 4 * 3 + 4 * 3 == 81
    assert len(set(names)) == len(names)
    assert "setting/corner=ss_hot/k=20" in names and "unreachable/corner=tt/case=floor_fast" in names


# Output traces

def test_outputs_are_decoded_by_field():
    word = (12 << 12) | (2 << 10) | (5 << 7) | (1 << 6) | (1 << 4) | (1 << 0)
    out = decode(word)
    assert (out.k, out.m, out.band) == (12, 2, 5)
    assert (out.preset, out.pump_en, out.busy, out.locked, out.lost, out.cal_fail, out.cfg_err) == (1, 0, 1, 0, 0, 0, 1)
    assert decode((8 << 12) | (1 << 10) | (1 << 6)) == RESET


@pytest.mark.parametrize("word", [-1, 1 << 17, "5", None, 2.0])
def test_garbled_output_word_raises(word):
    with pytest.raises(ValueError):
        decode(word)


def cycles(count, **fields):
    return [RESET._replace(**fields)] * count


def search(k, bands, hold_band=0):
    """A search as the sequencer runs it: the preset hold, then one settle and window for each band."""
    trace = cycles(256, busy=1, band=hold_band, k=k)
    for band in bands:
        trace += cycles(64 + window(k), busy=1, band=band, k=k)
    return trace


def test_rises_are_found():
    trace = [RESET._replace(busy=value) for value in (0, 1, 1, 0, 1)]
    assert rises(trace, "busy") == [1, 4]
    assert rises(trace, "busy", since=2) == [4]
    assert rises(trace, "locked") == []


@pytest.mark.parametrize("k, bands, expected", [
    (8, [4, 6, 7], 3),
    (8, [4, 2, 1, 0], 4),
    (20, [4, 2, 3], 3),
    (4, [4, 2], 2),
])
def test_trials_are_counted(k, bands, expected):
    trace = cycles(10) + search(k, bands) + cycles(300, cal_fail=1, band=bands[-1], k=k)
    assert trials(trace, k) == expected


def test_hold_in_the_first_trial_band_is_one_trial():
    assert trials(search(4, [4, 6, 7], hold_band=4), 4) == 3


def test_hold_longer_than_a_short_trial_is_no_trial():
    assert trials(search(4, [4, 2, 1], hold_band=7), 4) == 3


def test_repeated_search_counts_both():
    trace = search(8, [4, 2, 1]) + cycles(5) + search(8, [4, 6, 5])
    assert trials(trace, 8) == 6
    assert len(rises(cycles(1) + trace, "busy")) == 2


def test_run_shorter_than_a_trial_is_not_counted():
    trace = search(8, [4, 2]) + cycles(64 + window(8) - 1, busy=1, band=3, k=8)
    assert trials(trace, 8) == 2


@pytest.mark.parametrize("k", [3, 21, 8.0])
def test_trials_at_a_bad_setting_raise(k):
    with pytest.raises(ValueError):
        trials(search(8, [4]), k)


def test_pump_enable_with_or_just_after_preset_is_counted():
    closed = cycles(3) + cycles(1, preset=0) + cycles(3, preset=0, pump_en=1)
    assert overlaps(closed) == 0
    assert overlaps(cycles(3) + cycles(3, preset=0, pump_en=1)) == 1
    assert overlaps(cycles(3) + cycles(2, pump_en=1)) == 2


# Failures at each corner's parameters

def test_corner_failures_in_both_orders():
    def case(name, passed):
        return bench.Case(name=name, passed=passed, sim_ns=1.0, wall_s=0.1, reason="")
    cases = [case("setting/corner=tt/k=8", True), case("start_off/corner=ss_hot", False),
             case("loss/corner=ss_hot", False), case("half_step/corner=ff_cold", False)]
    for order in (cases, cases[::-1]):
        assert bench.corner_failures(order) == {"tt": 0, "ss_hot": 2, "ff_cold": 1}


@pytest.mark.parametrize("name", ["setting/k=8", "start_off/corner=nokit", "start_off/corner="])
def test_case_without_known_corner_raises(name):
    with pytest.raises(bench.BenchError):
        bench.corner_failures([bench.Case(name=name, passed=True, sim_ns=1.0, wall_s=0.1, reason="")])
