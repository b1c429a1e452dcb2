#!/usr/bin/env python3
"""Transistor sweep of the 17 settings"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from irota import beam, model  # noqa: E402

# The slow corner runs first, since its k = 20 run is the one compared with the model
CORNERS = ("ss_hot", "tt", "ff_cold")
RUNS = ROOT / "build" / "sweep"
DOC = ROOT / "doc"
COMPARED = ("ss_hot", 20)

REPORT = threading.Lock()

REQUIRED = ("locked", "step_mean_ps")
VECTORS = {"steps_ps": beam.ELEMENTS - 1, "trigger_ps": beam.ELEMENTS}
LINE = re.compile(r"(?m)^([A-Za-z_]\w*) = (.*?)\s*$")


def parse_run(text):
    """The figures of a loop bench's log, with steps_ps and trigger_ps as lists.

    A later line of the same name replaces an earlier one. ValueError names the first required
    figure that is missing or garbled.
    """
    found = {}
    for name, value in LINE.findall(text):
        words = value.split()
        if name in VECTORS:
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{name} holds a word that is not a number: {value!r}") from None
            if len(numbers) != VECTORS[name] or not all(math.isfinite(number) for number in numbers):
                raise ValueError(f"{name} must hold {VECTORS[name]} finite numbers, got {value!r}")
            found[name] = numbers
            continue
        if len(words) != 1:
            continue
        try:
            number = float(words[0])
        except ValueError:
            if name in REQUIRED:
                raise ValueError(f"{name} is not a number: {value!r}") from None
            continue
        if name in REQUIRED and not math.isfinite(number):
            raise ValueError(f"{name} is not finite")
        found[name] = number

    # Check that every required figure is there and locked is 0 or 1
    for name in REQUIRED + tuple(VECTORS):
        if name not in found:
            raise ValueError(f"the log has no {name} line")
    if found["locked"] not in (0.0, 1.0):
        raise ValueError(f"locked must be 0 or 1, got {found['locked']:g}")
    return found


def worst_deviation(steps, target):
    """The step deviation from target of largest size, with its sign (same unit as steps)."""
    deviations = [step - target for step in steps]
    if not deviations or not all(math.isfinite(deviation) for deviation in deviations):
        raise ValueError("the steps must be a non-empty list of finite numbers")
    return max(deviations, key=abs)


def last_line(text):
    """Last non-blank line of a log, the error line of a failed run."""
    return next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "empty log")


def commit():
    """Short hash of HEAD, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return f"{head} with local changes" if changed else head


def say(text):
    """Print a progress line whole, since runs end in several threads at once."""
    with REPORT:
        print(f"sweep: {text}", flush=True)


def folder(corner, k):
    return RUNS / corner / f"k{k:02d}"


def settings(corner):
    """{k: (m, band)} at a corner, the band from the model's search, or the error that stops it."""
    try:
        parameters = model.Parameters.load(ROOT / "tests" / "cases" / f"model_{corner}.json")
        return {k: (model.setting(k), model.search_band(parameters, k)[0]) for k in model.SETTINGS}
    except model.ParameterError as error:
        return str(error)


def finished(where):
    """True when a run's exit status is recorded and its log ends with the locked line."""
    try:
        int((where / "status").read_text())
        text = (where / "command.log").read_text()
    except (OSError, ValueError):
        return False
    return re.fullmatch(r"locked = [01]", last_line(text)) is not None


def run(corner, k, m, band):
    """Run the loop bench for one setting, its log and exit status in its folder."""
    where = folder(corner, k)
    where.mkdir(parents=True, exist_ok=True)
    for name in ("status", "commit"):
        (where / name).unlink(missing_ok=True)
    (where / "commit").write_text(commit() + "\n")

    # Drop signoff's corner settings, which the bench would take ahead of IROTA_CORNER
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    environment.update(PYTHONPATH=str(ROOT), IROTA_CORNER=corner, OMP_NUM_THREADS="1")
    environment.pop("IROTA_SEED", None)
    command = [sys.executable, "benches/loop.py", "--k", str(k), "--m", str(m), "--band", str(band),
               "--out", str(where)]
    say(f"{corner} k = {k} started (m = {m}, band {band})")
    started = time.monotonic()
    with open(where / "command.log", "w") as log:
        code = subprocess.run(command, cwd=ROOT, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    (where / "status").write_text(f"{code}\n")
    say(f"{corner} k = {k} exit {code} in {time.monotonic() - started:.0f} s")
    return code


def collect(corner, k):
    """The record of one setting: state done, failed or not run, its figures and the reason of a failure."""
    where = folder(corner, k)
    record = {"corner": corner, "k": k, "state": "not run", "figures": {}, "reason": "", "when": None}
    log = where / "command.log"
    if not log.exists():
        return record
    text = log.read_text(errors="replace")
    record["state"] = "failed"
    try:
        status = int((where / "status").read_text())
    except (OSError, ValueError):
        record["reason"] = "no exit status recorded, the run was stopped or is still running"
        return record
    record["when"] = (where / "status").stat().st_mtime
    record["commit"] = (where / "commit").read_text().strip() if (where / "commit").exists() else "unrecorded"
    if status:
        record["reason"] = f"exit {status}, {last_line(text)}"
        return record
    try:
        record["figures"] = parse_run(text)
    except ValueError as error:
        record["reason"] = str(error)
        return record
    record["state"] = "done"
    return record


def cell(figures, name, form):
    return form.format(figures[name]) if name in figures else "not printed"


def rows(records, chosen):
    """List-table rows of one corner."""
    lines = []
    for record in records:
        k = record["k"]
        m, band = chosen[k] if isinstance(chosen, dict) else (model.setting(k), None)
        figures = record["figures"]
        shown = "" if band is None else str(band)
        if "preset_band" in figures and band is not None and int(figures["preset_band"]) != band:
            shown += f" (bench {int(figures['preset_band'])})"
        ideal = f"{beam.ideal_angle(k):.2f}"
        if record["state"] == "done":
            worst = worst_deviation(figures["steps_ps"], 1e12 * beam.STEP * k)
            steered = beam.main_lobe([1e-12 * value for value in figures["trigger_ps"]])
            values = [f"{figures['step_mean_ps']:.2f}", f"{worst:+.2f}", f"{steered:.2f}", ideal,
                      f"{int(figures['locked'])}", cell(figures, "logic_locked_us", "{:.3f}"),
                      cell(figures, "settle_lock_time_us", "{:.3f}")]
        else:
            reason = "not run" if record["state"] == "not run" else f"failed: {record['reason']}"
            values = [reason, "", "", ideal, "", "", ""]
        lines += [f"   * - {k}", f"     - {m}", f"     - {shown}"] + [f"     - {value}".rstrip() for value in values]
    return lines


def lock_comparison(records, model_lock):
    """The section comparing the model's lock time at k = 20 at ss_hot with the sweep's."""
    corner, k = COMPARED
    title = "Lock time at k = 20, slow corner"
    lines = [title, "-" * len(title), "",
             f"The loop model's lock time is taken from the parameters that the model bench recorded at {corner},",
             "as the latest of its four starting phase errors (0, 1/4, 1/2 and 3/4 of a comparison period),",
             "counted from the loop's closure at the preset voltage in the band that its search picks.",
             "``settle_lock_time_us`` is the start of the final run of good comparison periods in the settling",
             "run, counted from the run's start, and ``logic_closed_us`` the time at which irota_ctrl raised",
             "pump_en in it, so their difference is the figure to set beside the model's. ``logic_locked_us``",
             "is the time from closure to the assertion of locked, which needs four whole windows of good",
             "counts and so can never come before 4 x 32k cycles of clk_logic.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Source", "     - Figure", "     - Time (µs)"]
    if isinstance(model_lock, str):
        lines += ["   * - Loop model", "     - lock time", f"     - failed: {model_lock}"]
    else:
        band, value, recorded = model_lock
        shown = f"{value * 1e6:.3f}" if value is not None else "failed: no lock within eight windows"
        lines += [f"   * - Loop model, band {band}, parameters of commit {recorded}", "     - lock time",
                  f"     - {shown}"]
    record = records[corner, k]
    for name in ("settle_lock_time_us", "logic_closed_us", "logic_locked_us"):
        if record["state"] == "done":
            shown = cell(record["figures"], name, "{:.3f}")
        else:
            shown = "not run" if record["state"] == "not run" else f"failed: {record['reason']}"
        lines += ["   * - Sweep, settling run", f"     - ``{name}``", f"     - {shown}"]
    figures = record["figures"]
    if record["state"] == "done" and {"logic_closed_us", "settle_lock_time_us"} <= figures.keys():
        shown = f"{figures['settle_lock_time_us'] - figures['logic_closed_us']:.3f}"
    else:
        shown = "not available"
    lines += ["   * - Sweep, settling run", "     - lock after closure", f"     - {shown}"]
    return lines


def model_lock_time():
    """(band, lock time in s or None, commit of its parameters) of the model at the compared setting.

    The error that stops the model is returned in their place.
    """
    corner, k = COMPARED
    path = ROOT / "tests" / "cases" / f"model_{corner}.json"
    try:
        parameters = model.Parameters.load(path)
        result = model.analyse(parameters, settings=(k,))[0]
    except model.ParameterError as error:
        return str(error)
    recorded = re.search(r"on commit (\w+)", json.loads(path.read_text()).get("generator", ""))
    return result.band, result.lock_time if result.locked else None, recorded.group(1) if recorded else "unrecorded"


def when(records):
    """The dates the runs ended, and the commits they ran on."""
    days = sorted({datetime.fromtimestamp(record["when"], timezone.utc).strftime("%Y-%m-%d")
                   for record in records.values() if record["when"] is not None})
    commits = sorted({record["commit"] for record in records.values() if record.get("commit")} - {"unrecorded"})
    if not days:
        return "No run had ended when it was written."
    span = f"on {days[0]}" if len(days) == 1 else f"from {days[0]} to {days[-1]}"
    text = f"The runs ended {span} (UTC) on commit {', '.join(commits) or 'unrecorded'}"
    if commits and any(record.get("commit") == "unrecorded" for record in records.values()):
        text += ", some on a commit that was not recorded"
    return text + "."


def document(records, chosen, model_lock, head):
    """doc/sweep.rst, as reStructuredText."""
    title = "Transistor sweep of the 17 settings"
    lines = [title, "=" * len(title), "",
             "Generated by ``tools/sweep.py`` (``make sweep``, or ``make sweep-record`` from the runs already",
             f"made) at commit {head}. Do not edit it by hand.", when(records), "",
             "The loop bench ran once for every setting (k = 4 to 20) at each corner, without mismatch, with m",
             "from k and the band that the band search picks in the loop model at that corner. Each run holds",
             "two simulations. The transistor run simulates ten reference cycles of the whole core on",
             "transistors, started in lock, and gives the steps and trigger times. The settling run places a",
             "behavioural oscillator and dividers around the transistor PFD, pump and filter, with irota_ctrl",
             "acting through d_cosim, and gives the lock times. The ring, bias, delay cell and converter are",
             "the drawn and extracted layout, and the other blocks are schematics.", "",
             f"The steered angle is the main lobe of the array factor of ten elements at {beam.SPACING * 100:.0f} cm,",
             f"fired at the mean trigger times of the transistor run, at {beam.CENTRE / 1e6:.0f} MHz. The ideal angle",
             "is that of a 25k ps step. The worst step is the step between adjacent triggers furthest from",
             "25k ps, with its sign. Locked is the bench's verdict, 1 only when both runs pass. A failed run",
             "is listed with the last line of its log.", "",
             ".. image:: beam.png", "   :alt: Array factor of every setting at each corner", ""]
    header = ["k", "m", "Band", "Step mean (ps)", "Worst step error (ps)", "Steered angle (°)", "Ideal angle (°)",
              "Locked", "logic_locked_us", "settle_lock_time_us"]
    for corner in CORNERS:
        lines += [corner, "-" * len(corner), ""]
        chosen_here = chosen[corner]
        if isinstance(chosen_here, str):
            lines += [f"The model's band search could not run at this corner: {chosen_here}", ""]
        lines += [".. list-table::", "   :header-rows: 1", ""]
        lines += [f"   * - {header[0]}"] + [f"     - {name}" for name in header[1:]]
        lines += rows([records[corner, k] for k in model.SETTINGS], chosen_here)
        lines.append("")
    lines += lock_comparison(records, model_lock)
    return "\n".join(lines) + "\n"


def patterns(records, head, out):
    """Array factor of every setting that ran, one panel per corner."""

    # Import matplotlib here, since the tests load this file where only the package's requirements are installed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    angles = np.linspace(-90, 90, 1801)
    colours = plt.get_cmap("viridis")
    fig, axes = plt.subplots(1, len(CORNERS), figsize=(8.5, 4), sharey=True)
    fig.subplots_adjust(left=0.08, right=0.9, bottom=0.13, top=0.8, wspace=0.08)
    for axis, corner in zip(axes, CORNERS):
        drawn = 0
        for k in model.SETTINGS:
            record = records[corner, k]
            if record["state"] != "done":
                continue
            delays = [1e-12 * value for value in record["figures"]["trigger_ps"]]
            shade = colours((k - 4) / 16)
            axis.plot(angles, beam.array_factor(delays, angles), color=shade, linewidth=0.7)
            axis.plot([beam.ideal_angle(k)], [1.0], marker="v", markersize=3, color=shade)
            drawn += 1
        if not drawn:
            axis.text(0, -15, "no completed runs", ha="center", fontsize=8)
        axis.set_xlim(-90, 90)
        axis.set_ylim(-30, 2)
        axis.set_title(f"{corner}, {drawn} of 17 settings", fontsize=9)
        axis.set_xlabel("angle from broadside (deg)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("array factor (dB)", fontsize=8)
    bar = fig.colorbar(plt.cm.ScalarMappable(cmap=colours, norm=plt.Normalize(4, 20)),
                       cax=fig.add_axes([0.915, 0.13, 0.015, 0.67]))
    bar.set_label("k (step 25k ps)", fontsize=8)
    bar.ax.tick_params(labelsize=7)
    fig.suptitle(f"Ten elements at {beam.SPACING * 100:.0f} cm, narrowband array factor at "
                 f"{beam.CENTRE / 1e6:.0f} MHz, from the sweep's transistor runs\n"
                 f"Drawn and extracted ring, commit {head}, markers at the ideal angles of 25k ps steps", fontsize=8)
    fig.savefig(out, dpi=90)
    plt.close(fig)
    say(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--k", nargs="+", type=int, choices=model.SETTINGS, default=list(model.SETTINGS))
    parser.add_argument("-j", "--jobs", type=int, default=6, help="runs at once, one core each")
    parser.add_argument("--again", action="store_true", help="rerun settings whose runs have finished")
    parser.add_argument("--record-only", action="store_true", help="write the record from the runs already made")
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("-j must be at least 1")
    corners = [corner for corner in CORNERS if corner in args.corners]
    chosen = {corner: settings(corner) for corner in CORNERS}
    selected = [(corner, k) for corner in corners for k in sorted(set(args.k))]

    # Run what has not finished, slow corner first
    if not args.record_only:
        jobs = [(corner, k) for corner, k in selected
                if isinstance(chosen[corner], dict) and (args.again or not finished(folder(corner, k)))]
        for corner in corners:
            if isinstance(chosen[corner], str):
                say(f"{corner} cannot run, {chosen[corner]}")
        say(f"{len(jobs)} runs, {len(selected) - len(jobs)} kept or blocked, {args.jobs} at once")
        with ThreadPoolExecutor(args.jobs) as pool:
            list(pool.map(lambda job: run(*job, *chosen[job[0]][job[1]]), jobs))

    # Collect every folder and write the record
    records = {(corner, k): collect(corner, k) for corner in CORNERS for k in model.SETTINGS}
    for corner, k in selected:
        if records[corner, k]["state"] == "not run" and isinstance(chosen[corner], str):
            records[corner, k].update(state="failed", reason=chosen[corner])
    head = commit()
    model_lock = model_lock_time()
    DOC.mkdir(exist_ok=True)
    (DOC / "sweep.rst").write_text(document(records, chosen, model_lock, head))
    say(f"wrote {DOC / 'sweep.rst'}")
    patterns(records, head, DOC / "beam.png")

    # Report the settings asked for
    states = [records[job]["state"] for job in selected]
    say(f"{states.count('done')} done, {states.count('failed')} failed, {states.count('not run')} not run "
        f"of {len(selected)}")
    for job in selected:
        if records[job]["state"] == "failed":
            say(f"{job[0]} k = {job[1]} failed: {records[job]['reason']}")
    if isinstance(model_lock, str):
        say(f"the model's lock time at k = 20 could not be found: {model_lock}")
    return 0 if states.count("done") == len(selected) and not isinstance(model_lock, str) else 1


if __name__ == "__main__":
    sys.exit(main())
