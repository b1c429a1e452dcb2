#!/usr/bin/env python3
"""irota_ctrl around the loop model, and its reset test"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "irota_ctrl.sv"
CORNERS = ("tt", "ss_hot", "ff_cold")

sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT))

import logic_cases  # noqa: E402


class BenchError(RuntimeError):
    """The bench could not run, or what it ran left no readable result."""


@dataclass(frozen=True)
class Case:
    name: str
    passed: bool
    sim_ns: float
    wall_s: float
    reason: str


def parse_reset(text):
    """unknown_outputs from the reset test's output, which must print it exactly once."""
    found = re.findall(r"(?m)^unknown_outputs = (.*)$", text)
    if len(found) != 1:
        raise BenchError(f"the reset test printed unknown_outputs {len(found)} times, expected once")
    value = found[0].strip()
    if not re.fullmatch(r"\d+", value):
        raise BenchError(f"unreadable unknown_outputs {value!r}")
    return int(value)


def parse_results(path, expected):
    """Outcome of every expected case from a cocotb results file, in the order expected."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{path}: {error}") from None

    cases = {}
    for testcase in root.iter("testcase"):
        name = testcase.get("name")
        if not name:
            raise BenchError(f"{path}: a test case has no name")
        if name in cases:
            raise BenchError(f"{path}: case {name} is reported twice")

        # Anything but a clean pass fails, a skip included
        outcome = [child for child in testcase if child.tag in ("failure", "error", "skipped")]
        reason = (outcome[0].get("message") or outcome[0].tag) if outcome else ""
        properties = {item.get("name"): item.get("value") for item in testcase.iter("property")}
        try:
            sim_ns = float(properties["sim_time_duration"])
            wall_s = float(testcase.get("time"))
        except (KeyError, TypeError, ValueError):
            raise BenchError(f"{path}: case {name} has no readable simulated or wall time") from None
        cases[name] = Case(name, not outcome, sim_ns, wall_s, reason)

    missing = [name for name in expected if name not in cases]
    extra = [name for name in cases if name not in expected]
    if missing or extra:
        raise BenchError(f"{path}: {len(missing)} cases missing (first {missing[:1]}), "
                         f"{len(extra)} not expected (first {extra[:1]})")
    return [cases[name] for name in expected]


def tool(name):
    found = shutil.which(name)
    if found is None:
        raise BenchError(f"{name} is not on PATH")
    return found


def run_reset(folder):
    """Compile and run the reset test in Icarus; returns its unknown output bits."""
    commands = folder / "reset.f"
    commands.write_text("+timescale+1ps/1ps\n")
    binary = folder / "reset.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-f", str(commands), "-o", str(binary), str(RTL),
                            str(BENCH / "reset_tb.sv")], capture_output=True, text=True)
    if build.returncode:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"vvp ended with {run.returncode} on the reset test:\n{run.stderr}")
    for line in run.stdout.splitlines():
        if line.startswith("reset test:"):
            print(line, flush=True)
    return parse_reset(run.stdout)


def run_cases(folder, parameters, only=None):
    """Build the closed-loop testbench and run the cocotb cases; returns the results file."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise BenchError("cocotb is not installed") from None
    tool("iverilog")
    tool("vvp")

    # Load every corner's parameters first, so a missing file stops the bench here
    from irota import model
    for corner in CORNERS:
        try:
            model.Parameters.load(parameters / f"model_{corner}.json")
        except model.ParameterError as error:
            raise BenchError(f"model parameters: {error}") from None

    runner = get_runner("icarus")
    results = folder / "results.xml"
    try:
        runner.build(sources=[RTL, BENCH / "logic_top.sv"], hdl_toplevel="logic_top", build_dir=folder / "sim",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
        runner.test(test_module="logic_tests", hdl_toplevel="logic_top", build_dir=folder / "sim",
                    test_dir=folder, results_xml=str(results), seed=1, test_filter=only,
                    extra_env={"IROTA_LOGIC_PARAMETERS": str(parameters), "COCOTB_ANSI_OUTPUT": "0"})
    except SystemExit as error:
        raise BenchError(f"the cocotb run ended with {error.code}") from None
    except (RuntimeError, subprocess.CalledProcessError, OSError) as error:
        raise BenchError(f"the cocotb run failed: {error}") from None
    return results


def corner_failures(cases):
    """Failed cases at each corner's parameters, from the corner= part of every case name."""
    counts = {corner: 0 for corner in CORNERS}
    for case in cases:
        found = re.search(r"(?:^|/)corner=([a-z_]+)(?:/|$)", case.name)
        if not found or found[1] not in counts:
            raise BenchError(f"case {case.name!r} names no known corner")
        counts[found[1]] += not case.passed
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of the model's parameter files model_CORNER.json")
    parser.add_argument("--only", help="run only the cases whose full name matches this expression")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    # Reset test
    print("logic: reset test in Icarus", flush=True)
    unknown = run_reset(folder)
    print(f"logic: reset test done in {time.monotonic() - began:.1f} s", flush=True)

    # Closed-loop cases
    expected = logic_cases.names()
    if args.only:
        expected = [name for name in expected if re.search(args.only, f"logic_tests.{name}")]
        if not expected:
            raise BenchError(f"no case matches {args.only!r}")
    print(f"logic: {len(expected)} closed-loop cases", flush=True)
    results = run_cases(folder, args.parameters.resolve(), args.only)
    cases = parse_results(results, expected)

    # One line a case, then the figures
    for case in cases:
        verdict = "pass" if case.passed else f"FAIL ({case.reason.splitlines()[0] if case.reason else 'failed'})"
        print(f"case {case.name}: {verdict}, {case.sim_ns / 1e3:.1f} us simulated in {case.wall_s:.1f} s",
              flush=True)
    failures = sum(not case.passed for case in cases)
    print(f"logic: {len(cases)} cases run with {failures} failing, {time.monotonic() - began:.1f} s in all", flush=True)
    print(f"failures = {failures}")
    for corner, count in corner_failures(cases).items():
        print(f"failures_{corner} = {count}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
