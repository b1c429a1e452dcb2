#!/usr/bin/env python3
"""Bias bandwidth"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from irota import blocks, ngspice  # noqa: E402

BANDS = [0, 7]


def bandwidth(frequency, gain):
    below = np.flatnonzero(gain < gain[0] / np.sqrt(2))
    if not len(below):
        raise ngspice.SimulationError("the response never falls 3 dB within the sweep")
    index = below[0]
    share = (gain[0] / np.sqrt(2) - gain[index - 1]) / (gain[index] - gain[index - 1])
    return frequency[index - 1] + share * (frequency[index] - frequency[index - 1])


def main():
    folder = ngspice.workdir("bias_ac")
    print(f"bias_ac: corner {ngspice.corner()['name']}", flush=True)
    ngspice.run(blocks.bias_deck(folder, BANDS), folder, "bias_ac")

    # Read each band's response
    worst = None
    for band in BANDS:
        table = np.loadtxt(folder / f"band{band}.txt", skiprows=1)
        frequency, tail, bias = table[:, 0], table[:, 1], table[:, 2]
        tail_bw = bandwidth(frequency, tail) / 1e6
        vbp_bw = bandwidth(frequency, bias) / 1e6
        print(f"tail_gain_b{band}_ua_per_v = {tail[0] * 1e6:.2f}")
        print(f"bias_bw_b{band}_mhz = {tail_bw:.2f}")
        print(f"vbp_bw_b{band}_mhz = {vbp_bw:.2f}")
        worst = min(tail_bw, vbp_bw) if worst is None else min(worst, tail_bw, vbp_bw)
    print(f"bias_bw_mhz = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, OSError, ValueError) as error:
        print(f"bias_ac: {error}", file=sys.stderr)
        sys.exit(1)
