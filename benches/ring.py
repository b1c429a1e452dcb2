#!/usr/bin/env python3
"""Ring bands"""

import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from irota import bands, measure, ngspice, waveform  # noqa: E402

WEIGHTS = [16, 20, 24.8, 30.4, 37.6, 46.4, 56.8, 67.2]
POINTS = [0.5, 0.85, 1.2]
SETTLE = 1.5
CYCLES = 3

# Keep 100 steps a period, because trap integration at 40 read the ring 1.1% slow
STEPS = 100

# Size each run from a guess of its frequency near the slow corner, whose top bands are compressed
FLOOR_GUESS = 220e6


def guess(band, vctrl):
    return FLOOR_GUESS * (WEIGHTS[band] / 16) ** 0.65 * (2.0 + vctrl) / 2.5


def deck(folder, header, vdd, points=POINTS):
    """Ring and bias deck that writes one waveform for each band and control voltage."""
    runs = []
    for band in range(8):
        for index, vctrl in enumerate(points):
            period = 1 / guess(band, vctrl)
            bits = "\n".join(f"alter vband{bit} dc={vdd * ((band >> bit) & 1)}" for bit in range(3))
            runs.append(f"""{bits}
alter vcontrol dc={vctrl}
tran {period / STEPS:.4g} {(SETTLE + CYCLES + 1) * period:.4g}
wrdata {folder}/band{band}_{index}.txt v(xring.p1) v(xring.n1)
echo point band={band} vctrl={vctrl} done
""")
    return f"""* Ring bands at three control voltages
{header}{ngspice.netlist("delay_cell", "converter", "bias", "ring")}
.option method=trap klu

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

* load ck0 with a mux input gate held off, a stand-in for the divider input
xdividern ck0 0 dividerout 0 sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdividerp ck0 vdd dividerout vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold the ring off its balanced point at the start
.ic v(xring.p0)={vdd} v(xring.n0)={vdd - 0.8:.3f}

.control
set wr_singlescale
set wr_vecnames
{"".join(runs)}
.endc
"""


def table(folder, points=POINTS):
    """{(band, vctrl): MHz} from the waveforms of one run."""
    found = {}
    for band in range(8):
        for index, vctrl in enumerate(points):
            data = waveform.read_wrdata(Path(folder) / f"band{band}_{index}.txt", ["v(xring.p1)", "v(xring.n1)"])
            difference = data["v(xring.p1)"] - data["v(xring.n1)"]
            found[band, vctrl] = measure.frequency(data.time, difference, 0.0, cycles=CYCLES) / 1e6
    return found


def report(found, prefix=""):
    """Print every band's figures and the summary of one table, with alpha where it holds three points a band."""
    fine = bands.fine_ranges(found)
    points = sorted({v for _, v in found})
    alpha = bands.alphas(found) if len(points) >= 3 else None
    for band in range(8):
        print(f"{prefix}f_b{band}_lo_mhz = {found[band, points[0]]:.2f}")
        if alpha:
            print(f"{prefix}f_b{band}_mid_mhz = {found[band, points[1]]:.2f}")
        print(f"{prefix}f_b{band}_hi_mhz = {found[band, points[-1]]:.2f}")
        print(f"{prefix}fine_range_b{band} = {fine[band]:.4f}")
        if alpha:
            print(f"{prefix}alpha_b{band} = {alpha[band]:.4f}")
    print(f"{prefix}fine_range_min = {min(fine):.4f}")
    print(f"{prefix}c_volts = {bands.c_volts(found):.4f}")
    print(f"{prefix}band_span = {bands.span(found):.4f}")
    print(f"{prefix}band_floor_mhz = {bands.floor(found):.2f}")
    print(f"{prefix}band_ceiling_mhz = {bands.ceiling(found):.2f}")
    print(f"{prefix}band_overlap_pct = {bands.worst_overlap(found):.2f}")


def main():
    folder = ngspice.workdir("ring")
    where = ngspice.corner()
    print(f"ring: corner {where['name']}, {8 * len(POINTS)} points", flush=True)
    start = time.time()
    ngspice.run(deck(folder, ngspice.header(), where["vdd"]), folder, "ring")
    print(f"ring: simulated in {time.time() - start:.0f} s", flush=True)
    report(table(folder))


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError, bands.BandError) as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
