#!/usr/bin/env python3
"""Phase noise plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

CURVES = (("total_dbc", "total in lock", dict(color="black", linewidth=1.8, zorder=5)),
          ("ring_dbc", "ring cells in lock", dict(color="tab:blue")),
          ("bias_dbc", "bias generator in lock", dict(color="tab:red")),
          ("filter_dbc", "filter resistor", dict(color="tab:green")),
          ("pump_dbc", "pump", dict(color="tab:purple")),
          ("ring_free_dbc", "ring cells, free-running", dict(color="tab:blue", linestyle="--", linewidth=0.8)),
          ("bias_free_dbc", "bias generator, free-running", dict(color="tab:red", linestyle="--", linewidth=0.8)))


def read(path):
    """The notes ('# name = value') and the columns of a phase_noise.csv."""
    notes, rows = {}, []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            name, _, value = line[1:].partition("=")
            notes[name.strip()] = value.strip()
        elif line.strip():
            rows.append(line.split(","))
    if not rows:
        raise ValueError(f"{path} holds no table")
    names = rows[0]
    try:
        table = np.array(rows[1:], dtype=float)
    except ValueError:
        raise ValueError(f"{path} holds a row that is not numbers") from None
    if table.ndim != 2 or table.shape[1] != len(names) or len(table) < 2:
        raise ValueError(f"{path}: the table does not match its {len(names)} column names")
    for needed in ("corner", "ring_hz", "rj_ps"):
        if needed not in notes:
            raise ValueError(f"{path} has no '# {needed} =' line")
    return notes, {name: table[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser(description="Plot phase noise by source from a jitter bench run.")
    parser.add_argument("run", type=Path, help="run folder of the jitter bench, holding phase_noise.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "phase_noise.png")
    options = parser.parse_args()
    notes, columns = read(options.run / "phase_noise.csv")
    print(f"phase noise: {len(columns['offset_hz'])} offsets from {options.run}", flush=True)

    fig, axis = plt.subplots(figsize=(7, 4))
    for name, label, style in CURVES:
        if name not in columns:
            raise ValueError(f"{options.run / 'phase_noise.csv'} has no column {name}")
        axis.semilogx(columns["offset_hz"], columns[name], label=label, **style)
    axis.axvspan(10e3, 19.5e6, color="0.93", zorder=0)
    axis.set_xlim(columns["offset_hz"][0], columns["offset_hz"][-1])
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    try:
        run = options.run.resolve().relative_to(ROOT)
    except ValueError:
        run = options.run
    try:
        ring, rj = float(notes["ring_hz"]) / 1e6, float(notes["rj_ps"])
    except ValueError:
        raise ValueError("the ring_hz or rj_ps line is not a number") from None
    axis.set_title(f"Estimate from .noise and the ring's impulse sensitivity, k = 8, {notes['corner']}, extracted "
                   f"layout\nring at {ring:.1f} MHz, {rj:.1f} ps rms from 10 kHz to 19.5 MHz (shaded), "
                   f"run {run}", fontsize=8)
    fig.tight_layout()
    options.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(options.out, dpi=90)
    print(f"wrote {options.out}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"phase_noise_png: {error}", file=sys.stderr)
        sys.exit(1)
