#!/usr/bin/env python3
"""irota_ctrl through the stock flow on sky130hd"""

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "irota_ctrl.sdc"
CORNERS = ("slow", "fast")
RESULTS = Path("results/sky130hd/irota_ctrl/base")
LOGS = Path("logs/sky130hd/irota_ctrl/base")
REPORTS = Path("reports/sky130hd/irota_ctrl/base")
STEP = re.compile(r"^Running \S+, stage (\w+)|scripts/synth\.sh \S*/(\w+)\.tcl")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A slack this large means that no path was timed
UNTIMED_NS = 1e6


class BenchError(RuntimeError):
    """The flow could not run, or what it ran left no readable result."""


def read_figures(text, section, names):
    """Figures NAME VALUE of one section of a report, each present exactly once."""
    lines = text.splitlines()
    if not lines or lines[0].split() != section.split():
        raise BenchError(f"the report does not begin with '{section}'")
    figures = {}
    for name in names:
        found = [line for line in lines if line.split(maxsplit=1)[:1] == [name]]
        if len(found) != 1:
            raise BenchError(f"{section}: {name} is reported {len(found)} times, expected once")
        fields = found[0].split()
        if len(fields) != 2 or not re.fullmatch(NUMBER, fields[1]):
            raise BenchError(f"{section}: unreadable line {found[0]!r}")
        figures[name] = float(fields[1])
    return figures


def parse_timing(text, corner):
    """Setup and hold slack in ns from one corner's timing report."""
    figures = read_figures(text, f"corner {corner}", ("setup_slack_ns", "hold_slack_ns"))
    for name, value in figures.items():
        if abs(value) >= UNTIMED_NS:
            raise BenchError(f"corner {corner}: {name} {value:g} means no path was timed")
    return figures["setup_slack_ns"], figures["hold_slack_ns"]


def worst_slack(reports):
    """Worst setup and hold slack over the corners' timing reports, given as {corner: text}."""
    missing = [corner for corner in CORNERS if corner not in reports]
    if missing:
        raise BenchError(f"no timing report of corner {', '.join(missing)}")
    slacks = {corner: parse_timing(reports[corner], corner) for corner in CORNERS}
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def count_markers(text):
    """Entries of a list of design rule markers, as the detailed router writes it."""
    return len(re.findall(r"(?m)^\s*violation type:", text))


def parse_route(log, report):
    """Violations after detailed routing: the router's last count, which must agree with its report."""
    if not re.search(r"(?m)^\[INFO DRT-0198\] Complete detail routing\.", log):
        raise BenchError("the detailed router's log does not end its routing")
    counts = re.findall(r"(?m)^\[INFO DRT-0199\]\s+Number of violations = (.*)$", log)
    if not counts:
        raise BenchError("the detailed router's log gives no count of violations")
    last = counts[-1].strip().rstrip(".")
    if not re.fullmatch(r"\d+", last):
        raise BenchError(f"unreadable count of violations {counts[-1]!r}")
    listed = count_markers(report)
    if listed != int(last):
        raise BenchError(f"the detailed router counted {last} violations but its report lists {listed}")
    return int(last)


def parse_check(text, markers):
    """Markers that the checker finds in the final database, which must agree with its list."""
    count = read_figures(text, "check final", ("markers",))["markers"]
    if count != int(count) or count < 0:
        raise BenchError(f"unreadable count of markers {count:g}")
    listed = count_markers(markers)
    if listed != count:
        raise BenchError(f"the check counted {int(count)} markers but listed {listed}")
    return int(count)


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise BenchError(f"{name} is not on PATH")
    return found


def read_report(path):
    if not path.is_file():
        raise BenchError(f"no report {path}")
    return path.read_text()


def flow_environment(folder):
    """The environment of make and OpenROAD, with the flow's locations checked."""
    environment = dict(os.environ)
    flow_home = Path(environment.get("FLOW_HOME") or "/opt/orfs/flow")
    pdk_root = Path(environment.get("PDK_ROOT") or "/opt/pdk")
    if not (flow_home / "Makefile").is_file():
        raise BenchError(f"no flow Makefile under FLOW_HOME {flow_home}")
    if not (pdk_root / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib").is_dir():
        raise BenchError(f"no sky130_fd_sc_hd Liberty under PDK_ROOT {pdk_root}")
    # Keep TMPDIR short: Yosys's abc hangs under a long one.
    environment.update(FLOW_HOME=str(flow_home), PDK_ROOT=str(pdk_root), IROTA_ROOT=str(ROOT), TMPDIR="/tmp",
                       NUM_CORES=str(os.cpu_count() or 1), WORK_HOME=str(folder))
    return environment


def make_command(environment, *targets):
    return [tool("make"), "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            *targets]


def liberty_files(folder, environment):
    """Each corner's Liberty file, as the design configuration gives it."""
    names = [f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS]
    run = subprocess.run(make_command(environment, *names), cwd=folder, env=environment, capture_output=True,
                         text=True)
    if run.returncode:
        raise BenchError(f"make could not read {CONFIG}:\n{run.stderr}")
    files = {}
    for corner in CORNERS:
        found = re.findall(rf"(?m)^{corner.upper()}_LIB_FILES: *(\S+) *$", run.stdout)
        if len(found) != 1 or not Path(found[0]).is_file():
            raise BenchError(f"the configuration gives no single Liberty file of corner {corner}: {found}")
        files[corner] = Path(found[0])
    return files


def run_flow(folder, environment):
    """Run the stock flow up to the final database, printing each step as it starts."""
    log = folder / "flow.log"
    # Stop at the final report: the flow's own LVS deck fails on this installation.
    command = make_command(environment, "finish")
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            out.write(line)
            step = STEP.search(line)
            if step:
                print(f"flow: {step[1] or step[2]}", flush=True)
        process.wait()
    if process.returncode:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise BenchError(f"the flow ended with {process.returncode}; the end of {log}:\n{tail}")


def run_openroad(script, folder, environment, name, **variables):
    environment = dict(environment, **{f"FLOW_{key.upper()}": str(value) for key, value in variables.items()})
    with open(folder / f"{name}.log", "w") as out:
        run = subprocess.run([tool("openroad"), "-no_init", "-no_splash", "-exit", str(script)], cwd=folder,
                             env=environment, stdout=out, stderr=subprocess.STDOUT)
    if run.returncode:
        raise BenchError(f"openroad ended with {run.returncode} on {script.name}; see {folder / name}.log")


def design_size(folder):
    """Standard cells and core area in um^2 from the flow's final metrics, or None where they lack them."""
    path = folder / LOGS / "6_report.json"
    try:
        metrics = json.loads(path.read_text())
        return int(metrics["finish__design__instance__count__stdcell"]), float(metrics["finish__design__core__area"])
    except (OSError, ValueError, KeyError, TypeError):
        return None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    tool("yosys")
    tool("openroad")
    environment = flow_environment(folder)

    # Clear the last run, so no stale result is read
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    liberty = liberty_files(folder, environment)

    # Stock flow
    print(f"flow: irota_ctrl on sky130hd with {environment['NUM_CORES']} cores in {folder}", flush=True)
    run_flow(folder, environment)
    odb = folder / RESULTS / "6_final.odb"
    spef = folder / RESULTS / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise BenchError(f"the flow left no {path}")
    print(f"flow: routed in {time.monotonic() - began:.0f} s", flush=True)

    # Timing, one corner at a time
    reports = {}
    for corner in CORNERS:
        report = folder / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        run_openroad(FLOW / "timing.tcl", folder, environment, f"timing_{corner}", corner=corner,
                     liberty=liberty[corner], odb=odb, spef=spef, sdc=SDC, report=report)
        reports[corner] = read_report(report)
        setup, hold = parse_timing(reports[corner], corner)
        print(f"flow: {corner} corner ({liberty[corner].name}): setup slack {setup:.3f} ns, "
              f"hold slack {hold:.3f} ns", flush=True)
    setup, hold = worst_slack(reports)

    # Violations after detailed routing
    violations = parse_route(read_report(folder / LOGS / "5_2_route.log"),
                             read_report(folder / REPORTS / "5_route_drc.rpt"))
    print(f"flow: {violations} violations after detailed routing", flush=True)

    # Check the final database again
    # The checker run alone flags NS Metal on li1 where a pin access via lands on a cell's own pin,
    # which the router does not count and the kit's Magic and KLayout decks pass. Print its count
    # as found, beside the router's; the row takes the router's.
    report = folder / "check_drc.rpt"
    markers = folder / "check_drc_markers.rpt"
    report.unlink(missing_ok=True)
    markers.unlink(missing_ok=True)
    run_openroad(FLOW / "check_drc.tcl", folder, environment, "check_drc", odb=odb, drc=markers, report=report)
    found = parse_check(read_report(report), read_report(markers))
    print(f"flow: the design rule check of the final database finds {found} markers, listed in {markers}",
          flush=True)

    size = design_size(folder)
    if size:
        print(f"flow: {size[0]} standard cells with the taps and without fill, in a core of {size[1]:.0f} um^2",
              flush=True)
    print(f"flow: done in {time.monotonic() - began:.0f} s", flush=True)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(f"final_check_markers = {found}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
