#!/usr/bin/env python3
"""Loop bench summary"""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "irota.limits.toml"

# Rows of the specification, with their labels
ROWS = {"lock": "lock", "step_mean": "mean step", "power": "power"}
LOCK_TIME = "logic_locked_us"

# make loop runs the bench's default setting, k = 8
SETTING_PS = 200

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (.*)$")
CORNER = re.compile(r"^loop bench at (\S+):")


class SummaryError(Exception):
    pass


def read_rows(path):
    """The rows to show, each a loop bench figure with its limits."""
    try:
        with open(path, "rb") as handle:
            rows = {row.get("name"): row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SummaryError(f"cannot read the limits file {path}: {error}") from None
    chosen = {}
    for name in ROWS:
        row = rows.get(name)
        if row is None:
            raise SummaryError(f"{path} has no row {name}")
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if bench != "loop" or not figure:
            raise SummaryError(f"row {name} of {path} is not a loop bench figure: {row.get('figure')}")
        if "min" not in row and "max" not in row:
            raise SummaryError(f"row {name} of {path} has neither min nor max")
        chosen[name] = dict(row, figure=figure)
    return chosen


def read_log(text, names):
    """The run's corner and the named figures, each printed exactly once."""
    corner, found = None, {}
    for line in text.splitlines():
        line = line.strip()
        match = CORNER.match(line)
        if match and corner is None:
            corner = match[1]
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, printed = match[1], match[2].strip()
        if name in found:
            raise SummaryError(f"figure {name} is printed twice")
        try:
            value = float(printed)
        except ValueError:
            raise SummaryError(f"figure {name} is garbled: {printed!r}") from None
        if not math.isfinite(value):
            raise SummaryError(f"figure {name} is garbled: {printed!r}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SummaryError("the log has no figure " + ", ".join(missing))
    if corner is None:
        raise SummaryError("the log does not name its corner")
    return corner, found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def judge(row, value, corner):
    """Status text, and whether the row holds."""
    if row.get("corners") and corner not in row["corners"]:
        return "specified at " + ", ".join(row["corners"]), True
    held = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    return ("met" if held else "unmet"), held


def summary(rows, corner, figures):
    """The summary's lines, and the labels of the rows that miss."""
    lines = [f"Irota at {corner}, {SETTING_PS} ps setting"]
    missed = []
    for name, label in ROWS.items():
        row = rows[name]
        value = figures[row["figure"]]
        if name == "lock":
            if value not in (0, 1):
                raise SummaryError(f"figure {row['figure']} is {value:g}, not 0 or 1")
            shown = f"locked, {figures[LOCK_TIME]:.2f} us after closure" if value else "not locked"
            bound = "locked" if row.get("min") == 1 and "max" not in row else limit(row)
        else:
            shown = f"{value:.2f} {row.get('unit', '')}".rstrip()
            bound = limit(row)
        status, held = judge(row, value, corner)
        if not held:
            missed.append(label)
        lines.append(f"  {label:<10} {shown:<35} limit: {bound:<20} {status}")
    return lines, missed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="the loop bench's printed output")
    parser.add_argument("--limits", default=str(LIMITS))
    args = parser.parse_args(argv)
    try:
        rows = read_rows(args.limits)
        try:
            text = Path(args.log).read_text()
        except OSError as error:
            raise SummaryError(f"cannot read the log: {error}") from None
        corner, figures = read_log(text, [row["figure"] for row in rows.values()] + [LOCK_TIME])
        lines, missed = summary(rows, corner, figures)
    except SummaryError as error:
        print(f"summary: {args.log}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if missed:
        print("summary: " + ", ".join(missed) + " outside the limit", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
