#!/usr/bin/env python3
"""Ring bands"""

import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from irota import measure, ngspice, waveform  # noqa: E402

WEIGHTS = [16, 18, 21, 24, 28, 32, 37, 43]
POINTS = [0.5, 0.85, 1.2]
SETTLE = 2
CYCLES = 5

# Size each run from a low guess of its frequency
FLOOR_GUESS = 240e6


def guess(band, vctrl):
    return FLOOR_GUESS * (WEIGHTS[band] / 16) ** 0.8 * (2.4 + vctrl) / 2.9


def deck(folder):
    vdd = ngspice.corner()["vdd"]
    runs = []
    for band in range(8):
        for index, vctrl in enumerate(POINTS):
            period = 1 / guess(band, vctrl)
            bits = "\n".join(f"alter vband{bit} dc={vdd * ((band >> bit) & 1)}" for bit in range(3))
            runs.append(f"""{bits}
alter vcontrol dc={vctrl}
tran {period / 50:.4g} {(SETTLE + CYCLES + 1) * period:.4g}
wrdata {folder}/band{band}_{index}.txt v(xring.p1) v(xring.n1)
echo point band={band} vctrl={vctrl} done
""")
    return f"""* Ring bands at three control voltages
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias", "tap_mux")}{ngspice.levels("ring")}
.option method=trap

* drive the supply and the filter-like control node
vsupply vdd 0 {{vdd}}
vcontrol vsource 0 dc 0.5
rcontrol vsource vctrl 1k
ccontrol vctrl 0 2.5p

* drive the band bits through 1 kohm
vband0 bandsource0 0 dc 0
vband1 bandsource1 0 dc 0
vband2 bandsource2 0 dc 0
rband0 bandsource0 band0 1k
rband1 bandsource1 band1 1k
rband2 bandsource2 band2 1k

* bias and ring
xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring

* load ck0 with a stand-in for the divider input
xdivider ck0 0 0 0 0 dividerout vdd 0 tap_mux

* kick the ring off its balanced point
.ic v(xring.p0)={vdd} v(xring.n0)={vdd - 0.8:.3f}

.control
set wr_singlescale
set wr_vecnames
{"".join(runs)}
.endc
"""


def main():
    folder = ngspice.workdir("ring")
    where = ngspice.corner()
    print(f"ring: corner {where['name']}, {8 * len(POINTS)} points", flush=True)
    start = time.time()
    ngspice.run(deck(folder), folder, "ring")
    print(f"ring: simulated in {time.time() - start:.0f} s", flush=True)

    # Measure every point
    table = {}
    for band in range(8):
        for index, vctrl in enumerate(POINTS):
            data = waveform.read_wrdata(folder / f"band{band}_{index}.txt", ["v(xring.p1)", "v(xring.n1)"])
            difference = data["v(xring.p1)"] - data["v(xring.n1)"]
            table[band, vctrl] = measure.frequency(data.time, difference, 0.0, cycles=CYCLES) / 1e6

    # Report each band
    for band in range(8):
        low, mid, high = (table[band, v] for v in POINTS)
        # Take the slope at 0.5 V from the parabola through the three points
        slope = np.polyder(np.polyfit(POINTS, [low, mid, high], 2))
        alpha = np.polyval(slope, 0.5) / low
        print(f"f_b{band}_lo_mhz = {low:.2f}")
        print(f"f_b{band}_mid_mhz = {mid:.2f}")
        print(f"f_b{band}_hi_mhz = {high:.2f}")
        print(f"fine_range_b{band} = {high / low:.4f}")
        print(f"alpha_b{band} = {alpha:.4f}")

    # Estimate c from a straight line through the ends of band 0
    slope = (table[0, 1.2] - table[0, 0.5]) / 0.7
    print(f"c_volts = {table[0, 0.5] / slope - 0.5:.4f}")

    # Summarise the coverage
    overlaps = [100 * (table[band, 1.2] - table[band + 1, 0.5]) / table[band + 1, 0.5] for band in range(7)]
    print(f"band_floor_mhz = {table[0, 0.5]:.2f}")
    print(f"band_ceiling_mhz = {table[7, 1.2]:.2f}")
    print(f"band_overlap_pct = {min(overlaps):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
