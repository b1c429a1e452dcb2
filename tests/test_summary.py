"""Summary of the loop bench's log"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

spec = importlib.util.spec_from_file_location("summary_tool", ROOT / "tools" / "summary.py")
summary = importlib.util.module_from_spec(spec)
spec.loader.exec_module(summary)

# A log in the loop bench's form at tt, k = 8
LOG = ROOT / "tests" / "cases" / "loop_summary.txt"

EXPECTED = """\
Irota at tt, 200 ps setting
  lock       locked, 13.11 us after closure      limit: locked               met
  mean step  199.35 ps                           limit: 196 to 204 ps        met
  power      15.05 mW                            limit: at most 18 mW        met
"""


def replaced(tmp_path, name, line):
    """The case log with one figure's line replaced, or dropped when line is None."""
    lines = [text for text in LOG.read_text().splitlines() if not text.startswith(f"{name} = ")]
    if line is not None:
        lines.append(line)
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "summary.py"), str(path)], capture_output=True,
                          text=True)


def test_case_log_summary():
    print("summary: case log at tt")
    done = run(LOG)
    assert done.returncode == 0, done.stderr
    assert done.stdout == EXPECTED


@pytest.mark.parametrize("name", ["locked", "step_mean_ps", "power_mw", "logic_locked_us"])
def test_missing_figure_fails(tmp_path, name):
    print(f"summary: {name} missing")
    done = run(replaced(tmp_path, name, None))
    assert done.returncode != 0
    assert name in done.stderr


@pytest.mark.parametrize("line", ["power_mw = 15.0x1", "step_mean_ps = ", "power_mw = nan", "locked = 0.5"])
def test_garbled_figure_fails(tmp_path, line):
    print(f"summary: garbled line {line!r}")
    name = line.split(" = ")[0]
    done = run(replaced(tmp_path, name, line))
    assert done.returncode != 0
    assert name in done.stderr


def test_repeated_figure_fails(tmp_path):
    print("summary: power printed twice")
    path = replaced(tmp_path, "power_mw", "power_mw = 15.051")
    path.write_text(path.read_text() + "power_mw = 16.2\n")
    assert run(path).returncode != 0


def test_log_without_corner_fails(tmp_path):
    print("summary: no corner line")
    path = tmp_path / "loop.txt"
    path.write_text("".join(line for line in LOG.read_text().splitlines(True) if not line.startswith("loop bench at")))
    assert run(path).returncode != 0


@pytest.mark.parametrize("line, label", [("power_mw = 18.5", "power"), ("step_mean_ps = 195.2", "mean step"),
                                         ("locked = 0", "lock")])
def test_missed_limit_fails(tmp_path, line, label):
    print(f"summary: {line}")
    done = run(replaced(tmp_path, line.split(" = ")[0], line))
    assert done.returncode != 0
    assert any(row.startswith(f"  {label:<10}") and row.endswith("unmet") for row in done.stdout.splitlines())


def test_power_is_not_judged_away_from_typical(tmp_path):
    print("summary: power at ss_hot")
    path = tmp_path / "loop.txt"
    path.write_text(LOG.read_text().replace("loop bench at tt:", "loop bench at ss_hot:").replace(
        "power_mw = 15.051", "power_mw = 19.2"))
    done = run(path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[3].endswith("specified at tt")


def test_limits_come_from_the_limits_file(tmp_path, capsys):
    print("summary: limits read from another file")
    (tmp_path / "limits.toml").write_text(
        '[[spec]]\nname = "lock"\nfigure = "loop.locked"\nmin = 1\n\n'
        '[[spec]]\nname = "step_mean"\nfigure = "loop.step_mean_ps"\nmin = 199.5\nmax = 200.5\nunit = "ps"\n\n'
        '[[spec]]\nname = "power"\nfigure = "loop.power_mw"\nmax = 15\nunit = "mW"\ncorners = ["tt"]\n')
    assert summary.main([str(LOG), "--limits", str(tmp_path / "limits.toml")]) == 1
    out = capsys.readouterr().out
    lines = out[out.index("Irota at"):].splitlines()
    assert lines[2].endswith("limit: 199.5 to 200.5 ps    unmet")
    assert lines[3].endswith("limit: at most 15 mW        unmet")


def test_limits_file_without_a_row_fails(tmp_path):
    print("summary: limits file without the power row")
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "lock"\nfigure = "loop.locked"\nmin = 1\n')
    assert summary.main([str(LOG), "--limits", str(tmp_path / "limits.toml")]) == 1
