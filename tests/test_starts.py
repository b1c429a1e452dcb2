"""Ring starts tried in turn"""

import shutil

import pytest

from irota import decks, ngspice

CLEAN = "Initial Transient Solution\nsearch_band = 2\n"
FELL_BACK = "Note: Transient op started\nNote: Transient op finished successfully\nsearch_band = 5\n"


class Runs:
    """Stand-in for ngspice.run that answers each deck from a list and records what it was given."""

    def __init__(self, answers):
        self.answers = list(answers)
        self.decks = []

    def __call__(self, deck, folder, name="run", timeout=None):
        self.decks.append(deck)
        answer = self.answers.pop(0)
        (folder / f"{name}.log").write_text(answer if isinstance(answer, str) else str(answer))
        if isinstance(answer, Exception):
            raise answer
        return answer


def deck(start, fallback):
    return f"{start}|{fallback}"


def test_first_clean_start_is_taken(tmp_path, monkeypatch):
    runs = Runs([CLEAN])
    monkeypatch.setattr(ngspice, "run", runs)
    assert decks.first_clean(deck, tmp_path, "search", ["forced", "kick", "last"]) == CLEAN
    assert runs.decks == [f"forced|{decks.QUICK_FALLBACK}"]


def test_start_that_fell_back_is_dropped(tmp_path, monkeypatch):
    print("starts: the first start falls back, the second is clean")
    runs = Runs([FELL_BACK, CLEAN])
    monkeypatch.setattr(ngspice, "run", runs)
    assert decks.first_clean(deck, tmp_path, "search", ["forced", "kick", "last"]) == CLEAN
    assert runs.decks == [f"forced|{decks.QUICK_FALLBACK}", f"kick|{decks.QUICK_FALLBACK}"]
    assert (tmp_path / "search.start1.log").read_text() == FELL_BACK


def test_failed_run_is_dropped(tmp_path, monkeypatch):
    runs = Runs([ngspice.SimulationError("search stopped: the analysis ended early"), CLEAN])
    monkeypatch.setattr(ngspice, "run", runs)
    assert decks.first_clean(deck, tmp_path, "search", ["forced", "kick", "last"]) == CLEAN
    assert "ended early" in (tmp_path / "search.start1.log").read_text()


def test_last_start_keeps_the_full_fallback(tmp_path, monkeypatch):
    # The last start runs without the quick fallback, and its log stands even if it fell back
    runs = Runs([FELL_BACK, FELL_BACK, FELL_BACK])
    monkeypatch.setattr(ngspice, "run", runs)
    assert decks.first_clean(deck, tmp_path, "search", ["forced", "kick", "last"]) == FELL_BACK
    assert runs.decks[-1] == "last|"
    assert (tmp_path / "search.start2.log").exists()


def test_last_start_error_stands(tmp_path, monkeypatch):
    runs = Runs([FELL_BACK, ngspice.SimulationError("aborted")])
    monkeypatch.setattr(ngspice, "run", runs)
    with pytest.raises(ngspice.SimulationError, match="aborted"):
        decks.first_clean(deck, tmp_path, "search", ["forced", "last"])


def test_no_start_is_refused(tmp_path):
    with pytest.raises(ValueError):
        decks.first_clean(deck, tmp_path, "search", [])


def test_quick_fallback_is_a_valid_command(tmp_path):
    # ngspice refuses an optran whose step exceeds its time, and the refusal must not pass unseen
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = f"""Quick fallback
V1 a 0 dc 1
R1 a 0 1k
.control
{decks.QUICK_FALLBACK}tran 1n 10n
let level = v(a)[0]
print level
.endc
.end
"""
    log = ngspice.run(text, tmp_path, "fallback")
    assert "error" not in log.lower()
    assert ngspice.values(log)["level"] == pytest.approx(1.0)


def test_run_that_left_no_log_is_dropped(tmp_path, monkeypatch):
    answers = [ngspice.SimulationError("ngspice is not on PATH"), CLEAN]

    def run(deck, folder, name="run", timeout=None):
        answer = answers.pop(0)
        if isinstance(answer, Exception):
            raise answer
        return answer

    monkeypatch.setattr(ngspice, "run", run)
    assert decks.first_clean(deck, tmp_path, "search", ["forced", "last"]) == CLEAN
    assert not (tmp_path / "search.start1.log").exists()
