#!/usr/bin/env python3
"""Datasheet figures from a sign-off run"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "datasheet_figures.rst"
LIMITS = ROOT / "signoff" / "irota.limits.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# What each bench simulates
# A "layout" bench runs the drawn and extracted ring, bias, delay cell and converter with the schematics
# of the blocks not drawn yet, so its figures are from the extracted layout where it is drawn.
SOURCES = {
    "ring": "layout",
    "line": "layout",
    "converter": "layout",
    "pump": "layout",
    "loop": "layout",
    "replica_dc": "layout",
    "bias_ac": "layout",
    "line_cases": "layout",
    "line_m2": "layout",
    "line_m3": "layout",
    "ring_crossings": "layout",
    "tap_path": "layout",
    "jitter": "layout",
    "dividers": "schematic",
    "filter_preset": "schematic",
    "pfd": "schematic",
    "resistors": "schematic",
    "model": "model",
    "logic": "model and RTL",
    "flow": "routed logic",
}

# The reset test runs irota_ctrl alone in Icarus, without the loop model
FIGURE_SOURCES = {"logic.unknown_outputs": "RTL"}

# Benches that choose their own corners, where the run records tt
FIGURE_WHERE = {
    "logic.failures": "each corner's model",
    "logic.unknown_outputs": "reset test",
    "flow.setup_slack_ns": "slow and fast corners",
    "flow.hold_slack_ns": "slow and fast corners",
    "flow.route_violations": "routed block",
}

UNITS = {"deg": "°", "us": "µs"}
GLUED = {"%", "°"}


class DatasheetError(Exception):
    pass


def read_limits(path):
    """The specification's rows in file order."""
    try:
        with open(path, "rb") as handle:
            rows = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the limits file {path}: {error}") from None
    for row in rows:
        for key in ("name", "figure", "about"):
            if not isinstance(row.get(key), str):
                raise DatasheetError(f"a [[spec]] row of {path} has no {key}: {row}")
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"row {row['name']} of {path} has neither min nor max")
    if not rows:
        raise DatasheetError(f"{path} holds no [[spec]] row")
    return rows


def read_values(path):
    """Every value of values.csv by row, each as (where, value, text, unit)."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    values = {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != COLUMNS:
        raise DatasheetError(f"{path} does not begin with the header {','.join(COLUMNS)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DatasheetError(f"{path}, line {number}: {len(fields)} fields, need {len(COLUMNS)}")
        row, where, text, unit, _ = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: value {text!r} of row {row} is not a number") from None
        if not row or not where or not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {','.join(fields)} does not parse")
        values.setdefault(row, []).append((where, value, text, unit))
    return values


def read_report(path):
    """The run's worst figures and its verdict."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} does not parse: {error}") from None
    figures, verdict = report.get("figures"), report.get("verdict")
    if not isinstance(figures, dict) or not isinstance(verdict, str):
        raise DatasheetError(f"{path} has no figures or no verdict")
    return figures, verdict


def margin(value, row):
    """Distance inside the nearer limit, negative outside it."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(values, row):
    """The value nearest its limit, or furthest past it; the first such value on a tie."""
    return min(values, key=lambda item: margin(item[1], row))


def source(row):
    bench = row["figure"].split(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']}: bench {bench!r} of figure {row['figure']} has no known source; "
                             "add it to SOURCES in tools/datasheet.py")
    found = FIGURE_SOURCES.get(row["figure"], SOURCES[bench])
    if re.search(r"\bmodel\b", row["about"]) and "model" not in found:
        found = f"model and {found}"
    return found


def number(text):
    """A number as printed, with a true minus sign."""
    if float(text) == 0:
        text = text.lstrip("-")
    return "−" + text[1:] if text.startswith("-") else text


def quantity(text, unit):
    shown = UNITS.get(unit, unit)
    if not shown:
        return text
    return f"{text}{shown}" if shown in GLUED else f"{text} {shown}"


def limit(row):
    unit = row.get("unit", "")
    bounds = {key: number(f"{row[key]:g}") for key in ("min", "max") if key in row}
    if len(bounds) == 2:
        return quantity(f"{bounds['min']} to {bounds['max']}", unit)
    if "min" in bounds:
        return "at least " + quantity(bounds["min"], unit)
    return "at most " + quantity(bounds["max"], unit)


def escaped(text):
    """Text safe in a table cell, where a trailing underscore would make a reference."""
    text = re.sub(r"([\\*`|])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def entry(row, values, figures):
    """One table line of a specification row, with its status."""
    name, unit = row["name"], row.get("unit", "")
    found = source(row)
    about = row["about"][:1].upper() + row["about"][1:] + (" (stretch)" if row.get("stretch") else "")
    reported = figures.get(f"spec.{name}")
    if not values:
        if reported is not None:
            raise DatasheetError(f"row {name}: report.json gives {reported} but values.csv has no value")
        return [about, limit(row), "none", "", "", "not measured"], "not measured"
    for where, _, _, given in values:
        if given != unit:
            raise DatasheetError(f"row {name} at {where}: unit {given!r} in values.csv, {unit!r} in the limits")
    where, value, text, _ = worst(values, row)
    where = FIGURE_WHERE.get(row["figure"], where)
    if not isinstance(reported, (int, float)) or not math.isclose(reported, value, rel_tol=1e-9, abs_tol=1e-12):
        raise DatasheetError(f"row {name}: the worst of values.csv is {value} at {where}, "
                             f"report.json gives {reported}")
    shown = text if unit or not value.is_integer() else str(int(value))
    status = "met" if margin(value, row) >= 0 else "unmet"
    return [about, limit(row), quantity(number(shown), unit), where, found, status], status


def render(rows, values, figures, verdict, label, run):
    """The generated table and its counts, as reStructuredText."""
    lines = [f".. Generated by tools/datasheet.py from the {label}, do not edit.", "",
             f"The figures below come from the {label}, which ended in SIGNOFF {verdict}.",
             "At gives the corner or sample of each worst figure.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 34 14 12 12 10 8 10", "",
             "   * - Row", "     - Limit", "     - Worst", "     - At", "     - From", "     - Run", "     - Status"]
    counts = {"met": 0, "unmet": 0, "not measured": 0}
    for row in rows:
        cells, status = entry(row, values.get(row["name"], []), figures)
        cells.insert(5, run if status != "not measured" else "")
        counts[status] += 1
        lines.append(f"   * - {escaped(cells[0])}")
        lines += [f"     - {escaped(cell)}" if cell else "     -" for cell in cells[1:]]
    stretch = sum(1 for row in rows if row.get("stretch"))
    said = [f"{counts[status]} {'is' if counts[status] == 1 else 'are'} {status}" for status in counts]
    lines += ["", f"Of the {len(rows)} rows, {said[0]}, {said[1]} and {said[2]}. "
              f"The counts include the {stretch} stretch {'row' if stretch == 1 else 'rows'}."]
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff" / "irota"), help="the sign-off run's folder")
    parser.add_argument("--commit", help="commit of the run")
    parser.add_argument("--label", help="name of the run in the text (default: sign-off run of commit COMMIT)")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--out", default=str(OUT))
    args = parser.parse_args(argv)
    try:
        if not args.commit and not args.label:
            raise DatasheetError("name the run with --commit or --label")
        label = args.label or f"sign-off run of commit {args.commit}"
        run = Path(args.run)
        if not run.is_dir():
            raise DatasheetError(f"run folder {run} is missing")

        # Read the run and the specification
        print(f"datasheet: reading {run}", flush=True)
        values = read_values(run / "spec" / "values.csv")
        figures, verdict = read_report(run / "report.json")
        rows = read_limits(args.limits)

        # Write the table
        text, counts = render(rows, values, figures, verdict, label, args.commit or label)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: {args.out} written, of {len(rows)} specification rows {counts['met']} met, "
          f"{counts['unmet']} unmet and {counts['not measured']} not measured")
    return 0


if __name__ == "__main__":
    sys.exit(main())
