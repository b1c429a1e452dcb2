"""Transistor sweep: log parsing and the record of each run"""

import importlib.util
from pathlib import Path

import pytest

from irota import beam

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("sweep_tool", ROOT / "tools" / "sweep.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

# A log in the loop bench's form at k = 8, its figures chosen for these tests
LOG = (ROOT / "tests" / "cases" / "sweep_run.txt").read_text()
STEPS = [199.42, 198.87, 199.91, 199.10, 200.23, 198.64, 199.57, 199.03, 199.38]
TRIGGERS = [0.0, 199.42, 398.29, 598.20, 797.30, 997.53, 1196.17, 1395.74, 1594.77, 1794.15]


def replaced(name, line):
    """The case log with the line of one figure replaced, or dropped when line is None."""
    lines = [text for text in LOG.splitlines() if not text.startswith(f"{name} = ")]
    if line is not None:
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_case_log_parses_to_its_figures():
    print("sweep: figures of the case log")
    found = sweep.parse_run(LOG)
    assert found["locked"] == 1.0
    assert found["step_mean_ps"] == pytest.approx(199.35)
    assert found["steps_ps"] == pytest.approx(STEPS)
    assert found["trigger_ps"] == pytest.approx(TRIGGERS)
    assert found["settle_lock_time_us"] == pytest.approx(3.004)
    assert found["logic_closed_us"] == pytest.approx(0.410)
    assert found["logic_locked_us"] == pytest.approx(4.125)
    assert found["settle_locked"] == 1.0
    assert found["preset_band"] == 0.0
    assert found["transistor_seconds"] == 497.0
    assert found["power_mw"] == pytest.approx(15.051)

    # Pairs of numbers are not figures
    assert "phase0_ps" not in found


def test_case_log_steers_near_its_ideal_angle():
    print("sweep: steered angle and worst step of the case log")
    found = sweep.parse_run(LOG)
    steered = beam.main_lobe([1e-12 * value for value in found["trigger_ps"]])
    assert steered == pytest.approx(beam.ideal_angle(8), abs=0.2)
    assert steered < beam.ideal_angle(8)
    assert sweep.worst_deviation(found["steps_ps"], 200.0) == pytest.approx(-1.36)


def test_missing_or_garbled_lines_raise():
    print("sweep: missing and garbled figures")
    bad = [replaced("locked", None), replaced("step_mean_ps", None), replaced("steps_ps", None),
           replaced("trigger_ps", None), replaced("steps_ps", "steps_ps = " + " ".join(map(str, STEPS[:8]))),
           replaced("steps_ps", "steps_ps = " + " ".join(map(str, STEPS + [199.0]))),
           replaced("steps_ps", "steps_ps = 199.1 abc"), replaced("steps_ps", "steps_ps = " + " ".join(["nan"] * 9)),
           replaced("trigger_ps", "trigger_ps = " + " ".join(map(str, TRIGGERS[:9]))),
           replaced("trigger_ps", "trigger_ps = " + " ".join(map(str, TRIGGERS[:9])) + " inf"),
           replaced("locked", "locked = yes"), replaced("locked", "locked = 2"), replaced("locked", "locked = nan"),
           replaced("step_mean_ps", "step_mean_ps = nan"), replaced("step_mean_ps", "step_mean_ps = abc"), ""]
    for text in bad:
        with pytest.raises(ValueError):
            sweep.parse_run(text)


def test_worst_deviation_keeps_its_sign_in_either_order():
    print("sweep: worst step deviation")
    assert sweep.worst_deviation([203.0, 195.0], 200.0) == pytest.approx(-5.0)
    assert sweep.worst_deviation([195.0, 203.0], 200.0) == pytest.approx(-5.0)
    assert sweep.worst_deviation([205.0, 197.0], 200.0) == pytest.approx(5.0)
    assert sweep.worst_deviation([197.0, 205.0], 200.0) == pytest.approx(5.0)
    for steps in ([], [200.0, float("nan")]):
        with pytest.raises(ValueError):
            sweep.worst_deviation(steps, 200.0)


def test_every_run_is_recorded(tmp_path, monkeypatch):
    print("sweep: done, failed and not run folders")
    monkeypatch.setattr(sweep, "RUNS", tmp_path)
    runs = {8: (LOG, "0"), 9: (LOG + "Traceback\nloop bench failed: no trigger launch\n", "1"), 10: (LOG, None),
            11: (replaced("steps_ps", "steps_ps = 199.1 abc"), "0")}
    for k, (text, status) in runs.items():
        where = sweep.folder("tt", k)
        where.mkdir(parents=True)
        (where / "command.log").write_text(text)
        if status is not None:
            (where / "status").write_text(status + "\n")

    done = sweep.collect("tt", 8)
    assert done["state"] == "done" and done["figures"]["step_mean_ps"] == pytest.approx(199.35)
    assert sweep.finished(sweep.folder("tt", 8))

    failed = sweep.collect("tt", 9)
    assert failed["state"] == "failed" and failed["reason"] == "exit 1, loop bench failed: no trigger launch"
    assert not sweep.finished(sweep.folder("tt", 9))

    stopped = sweep.collect("tt", 10)
    assert stopped["state"] == "failed" and "no exit status" in stopped["reason"]
    assert not sweep.finished(sweep.folder("tt", 10))

    garbled = sweep.collect("tt", 11)
    assert garbled["state"] == "failed" and "steps_ps" in garbled["reason"]

    assert sweep.collect("tt", 12)["state"] == "not run"


def test_record_lists_every_setting(tmp_path, monkeypatch):
    print("sweep: record of one done, one failed and 49 settings not run")
    monkeypatch.setattr(sweep, "RUNS", tmp_path)
    for k, (text, status) in {20: (LOG, "0"), 8: (LOG + "loop bench failed: no trigger launch\n", "1")}.items():
        where = sweep.folder("ss_hot", k)
        where.mkdir(parents=True)
        (where / "command.log").write_text(text)
        (where / "status").write_text(status + "\n")
    records = {(corner, k): sweep.collect(corner, k) for corner in sweep.CORNERS for k in range(4, 21)}
    chosen = {corner: sweep.settings(corner) for corner in sweep.CORNERS}
    text = sweep.document(records, chosen, (2, 3.952e-6, "1d1bff4"), "abc1234")

    assert text.startswith("Transistor sweep of the 17 settings\n")
    assert "Generated by ``tools/sweep.py``" in text and "commit abc1234" in text and "Do not edit" in text
    assert text.count("     - not run") == 49
    assert text.count("     - failed: exit 1, loop bench failed: no trigger launch") == 1
    assert "     - 199.35" in text
    assert "     - 3.952" in text and "     - 3.004" in text and "     - 2.594" in text
