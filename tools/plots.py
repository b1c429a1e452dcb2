#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from irota import measure, waveform  # noqa: E402

RUNS = ROOT / "build/signoff/irota/spec"
CORNERS = ("tt", "ss_hot", "ff_cold")


def figures(path):
    """The 'name = number' lines of a bench's log."""
    text = Path(path).read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = ([-+0-9.eE]+)\s*$", text)}


def tuning(out):
    """Ring frequency against vctrl for every band, at each corner the ring bench ran."""
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, ("tt", "ss_hot", "ff_cold")):
        found = figures(RUNS / "ring" / corner / "command.log")
        for band in range(8):
            points = [found[f"f_b{band}_{level}_mhz"] for level in ("lo", "mid", "hi")]
            axis.plot([0.5, 0.85, 1.2], points, marker="o", markersize=3, label=f"band {band}")
        axis.axhspan(312.5, 625, color="0.9", zorder=0)
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("ring frequency (MHz)")
    axes[-1].legend(fontsize=6, loc="upper left")
    fig.suptitle("Ring tuning, extracted ring and bias (layout), ring bench of the sign-off run", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "tuning.png", dpi=90)
    print(f"wrote {out / 'tuning.png'}")


def lock(out):
    """vctrl of the settling run and the phase error of the transistor run, typical corner."""
    folder = RUNS / "loop" / "tt"
    # Take the vector names from the files' own headers, since the bench decides what it saves
    def names(path):
        return path.read_text().split("\n", 1)[0].split()[1:]

    settle = waveform.read_wrdata(folder / "settle.txt", names(folder / "settle.txt"))
    transistor = waveform.read_wrdata(folder / "loop.txt", names(folder / "loop.txt"))
    half = max(transistor["v(pump_en)"]) / 2
    fig, axes = plt.subplots(1, 2, figsize=(10, 3.4))
    axes[0].plot(settle.time * 1e6, settle["v(vctrl)"], linewidth=0.8)
    for signal, style in (("v(pump_en)", ":"), ("v(locked)", "--")):
        for edge in measure.crossings(settle.time, settle[signal], half, "rise"):
            axes[0].axvline(edge * 1e6, color="0.4", linestyle=style, linewidth=0.8)
            axes[0].annotate(signal[2:-1], (edge * 1e6, 0.98), xycoords=("data", "axes fraction"), fontsize=7,
                             ha="left", va="top")
    axes[0].set_xlabel("time (us)")
    axes[0].set_ylabel("vctrl (V)")
    axes[0].set_title("settling run: irota_ctrl, transistor PFD, pump, filter", fontsize=9)
    ref = measure.crossings(transistor.time, transistor["v(xtop.ref_k)"], half)
    feedback = measure.crossings(transistor.time, transistor["v(xtop.fb)"], half)
    period = (ref[-1] - ref[0]) / (len(ref) - 1)
    phase = measure.edge_delays(ref - period / 2, feedback) - period / 2
    axes[1].plot(ref * 1e9, phase * 1e12, marker="o", markersize=3)
    axes[1].set_xlabel("time (ns)")
    axes[1].set_ylabel("feedback lag at the PFD (ps)")
    axes[1].set_title("transistor run: ten reference cycles", fontsize=9)
    fig.suptitle("Closed loop at typical, k = 8, m = 1, extracted ring and bias (layout), loop bench of the sign-off run", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "lock.png", dpi=90)
    print(f"wrote {out / 'lock.png'}")


def model_step(out):
    """Phase error at each comparison of the transistor run and of the model started from its state."""
    fig, axes = plt.subplots(1, 3, figsize=(10, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        text = (RUNS / "loop" / corner / "command.log").read_text()
        pairs = [(float(simulated), float(modelled))
                 for simulated, modelled in re.findall(r"(?m)^phase\d+_ps = (\S+) (\S+)\s*$", text)]
        if not pairs:
            raise SystemExit(f"no phase-step response in the loop bench's log at {corner}")
        error = figures(RUNS / "loop" / corner / "command.log")["model_error_pct"]
        axis.plot([simulated for simulated, _ in pairs], marker="o", markersize=3, label="transistors")
        axis.plot([modelled for _, modelled in pairs], marker="s", markersize=3, label="model")
        axis.set_title(f"{corner}, model_error_pct {error:.2f}", fontsize=9)
        axis.set_xlabel("comparison after enable")
    axes[0].set_ylabel("feedback lag at the PFD (ps)")
    axes[0].legend(fontsize=7)
    fig.suptitle("Phase-step response, k = 8, model and extracted ring (layout), loop bench of the sign-off run", fontsize=9)
    fig.tight_layout()
    fig.savefig(out / "model_step.png", dpi=90)
    print(f"wrote {out / 'model_step.png'}")


def main():
    global RUNS
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    parser.add_argument("--runs", default=str(RUNS), help="the sign-off run's bench folders")
    args = parser.parse_args()
    RUNS = Path(args.runs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning(out)
    lock(out)
    model_step(out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
