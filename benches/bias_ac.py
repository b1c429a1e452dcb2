#!/usr/bin/env python3
"""Bias bandwidth"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from irota import ngspice  # noqa: E402

BANDS = [0, 7]


def count(subcircuit):
    """Instances of a block in the ring and the line, as their netlists hold them."""
    return sum(sum(1 for line in (ngspice.SPICE / f"{level}.spice").read_text().splitlines()
                   if line.split() and line.split()[0][0] in "Xx" and line.split()[-1] == subcircuit)
               for level in ("ring", "line"))


# Every cell and converter of the ring and the line loads the bias. The line's tails are tied to vbn
# directly here, which is the heavier load, since in the line they sit behind the segment gates.
CELLS = count("delay_cell")
CONVERTERS = count("converter")


def deck(folder):
    logic_high = ngspice.corner()["vdd"]
    cells = "\n".join(f"xcell{i} vdd held out{i}p out{i}n vbn vbp vdd 0 delay_cell" for i in range(1, CELLS))
    converters = "\n".join(f"xconv{i} vdd held conv{i} vbc vdd 0 converter" for i in range(CONVERTERS))
    runs = "".join(f"""
alter vband0 dc={logic_high * (band & 1)}
alter vband1 dc={logic_high * ((band >> 1) & 1)}
alter vband2 dc={logic_high * ((band >> 2) & 1)}
ac dec 40 10k 1g
let tail = mag(i(vprobe) / v(vctrl))
let bias = mag(v(vbp) / v(vctrl))
wrdata {folder}/band{band}.txt tail bias
echo band {band} done
""" for band in BANDS)
    return f"""* Bias bandwidth from vctrl to the tail current
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias")}
vsupply vdd 0 {{vdd}}
vcontrol vsource 0 dc 0.85 ac 1
rcontrol vsource vctrl 1k
vband0 bandsource0 0 dc 0
vband1 bandsource1 0 dc 0
vband2 bandsource2 0 dc 0
rband0 bandsource0 band0 1k
rband1 bandsource1 band1 1k
rband2 bandsource2 band2 1k
xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias

* hold the ring and line cells switched and probe one through its supply
vheld held 0 dc 0.95
vprobe vdd probed dc 0
xcell0 vdd held out0p out0n vbn vbp probed 0 delay_cell
{cells}
{converters}
cwirevbn vbn 0 40f
cwirevbp vbp 0 40f
cwirevbc vbc 0 40f

.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
"""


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
    ngspice.run(deck(folder), folder, "bias_ac")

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
