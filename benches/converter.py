#!/usr/bin/env python3
"""Converter duty cycle at 625 MHz"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from irota import measure, ngspice, waveform  # noqa: E402

TARGET = 625e6
TOLERANCE = 0.02
RETRIM = 0.003
TRIM_CYCLES = 4
BANDS = [3, 4, 5, 6, 7]
GUESSES = [0.5, 1.2]
CYCLES = 10
SETTLE = 8
GUESS_LENGTH = 5
CLOCKS = [f"v(ck{i})" for i in range(8)]


def deck(folder, points, name, steps=200, length=CYCLES + SETTLE):
    logic_high = ngspice.corner()["vdd"]
    runs = "".join(f"""
alter vband0 dc={logic_high * (band & 1)}
alter vband1 dc={logic_high * ((band >> 1) & 1)}
alter vband2 dc={logic_high * ((band >> 2) & 1)}
alter vcontrol dc={vctrl:.5f}
tran {1 / TARGET / steps:.4g} {length / TARGET:.4g}
wrdata {folder}/{name}{index}.txt v(xring.p1) v(xring.n1) {" ".join(CLOCKS)}
""" for index, (band, vctrl) in enumerate(points))
    return f"""* Converters on the ring at 625 MHz
{ngspice.header()}{ngspice.netlist("delay_cell", "converter", "bias", "tap_mux", "ring")}
.option method=trap klu
vsupply vdd 0 {{vdd}}
vcontrol vsource 0 dc 0.85
rcontrol vsource vctrl 1k
ccontrol vctrl 0 2.5p
vband0 bandsource0 0 dc 0
vband1 bandsource1 0 dc 0
vband2 bandsource2 0 dc 0
rband0 bandsource0 band0 1k
rband1 bandsource1 band1 1k
rband2 bandsource2 band2 1k
xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
xdivider ck0 0 0 0 0 dividerout vdd 0 tap_mux
.ic v(xring.p0)=1.8 v(xring.n0)=1.0

.control
set wr_singlescale
set wr_vecnames
{runs}
.endc
"""


def read(folder, name):
    return waveform.read_wrdata(folder / f"{name}.txt", ["v(xring.p1)", "v(xring.n1)", *CLOCKS])


def guess_frequency(data):
    """Mean frequency over every whole ring cycle of a guess."""
    # Count the start too, since the first cycle runs fast and the next ones slow, and over 8 ns their
    # mean stays within 0.25% of the last five cycles of a 16 ns guess
    difference = data["v(xring.p1)"] - data["v(xring.n1)"]
    cycles = len(measure.crossings(data.time, difference, 0.0, "rise")) - 1
    if cycles < 2:
        raise measure.MeasureError(f"{max(cycles, 0)} whole ring cycles in a {data.time[-1] * 1e9:.1f} ns guess, "
                                   "need 2")
    return measure.frequency(data.time, difference, 0.0, cycles)


def main():
    folder = ngspice.workdir("converter")
    where = ngspice.corner()
    print(f"converter: corner {where['name']}, seed {where['seed'] or 'none'}", flush=True)

    # Find a band that holds 625 MHz inside the control window, at the 50 steps a cycle that frequency needs.
    # Each guess has its own operating point, because chained in one transient the bias took 9 to 19 ns
    # after each change to bring the ring within 0.5%.
    points = [(band, vctrl) for band in BANDS for vctrl in GUESSES]
    ngspice.run(deck(folder, points, "guess", steps=50, length=GUESS_LENGTH), folder, "guess")
    found = []
    for index, (band, vctrl) in enumerate(points):
        try:
            found.append(guess_frequency(read(folder, f"guess{index}")))
        except measure.MeasureError as error:
            raise measure.MeasureError(f"guess of band {band} at {vctrl} V: {error}") from None

    # Take the band that holds 625 MHz nearest the middle of the window
    choice = None
    middle = sum(GUESSES) / 2
    for number, band in enumerate(BANDS):
        low, high = found[2 * number], found[2 * number + 1]
        print(f"converter: band {band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz", flush=True)
        if high <= low:
            raise measure.MeasureError(f"band {band} does not rise with vctrl")
        vctrl = GUESSES[0] + (TARGET - low) * (GUESSES[1] - GUESSES[0]) / (high - low)
        inside = GUESSES[0] <= vctrl <= GUESSES[1]
        if inside and (choice is None or abs(vctrl - middle) < abs(choice[1] - middle)):
            choice = band, vctrl
            slope = (high - low) / (GUESSES[1] - GUESSES[0])
    if choice is None:
        raise measure.MeasureError("no band reaches 625 MHz inside vctrl 0.5 to 1.2 V")
    print(f"converter: band {choice[0]}, vctrl {choice[1]:.4f} V for 625 MHz", flush=True)

    # Trim vctrl from a short run at the final step, since the coarse guesses read the ring about 1% slow
    ngspice.run(deck(folder, [choice], "trim", length=SETTLE + TRIM_CYCLES), folder, "trim")
    data = read(folder, "trim0")
    frequency = measure.frequency(data.time, data["v(xring.p1)"] - data["v(xring.n1)"], 0.0, TRIM_CYCLES)
    if abs(frequency / TARGET - 1) > RETRIM:
        choice = choice[0], choice[1] + (TARGET - frequency) / slope
        print(f"converter: ring at {frequency / 1e6:.1f} MHz, trimmed to vctrl {choice[1]:.4f} V", flush=True)

    # Measure every converter there
    ngspice.run(deck(folder, [choice], "final"), folder, "final")
    data = read(folder, "final0")
    frequency = measure.frequency(data.time, data["v(xring.p1)"] - data["v(xring.n1)"], 0.0, CYCLES)
    if abs(frequency / TARGET - 1) > TOLERANCE:
        raise measure.MeasureError(f"ring runs at {frequency / 1e6:.1f} MHz, not within {TOLERANCE:.0%} of 625 MHz")
    duties = [measure.duty(data.time, data[clock], where["vdd"] / 2, CYCLES) for clock in CLOCKS]
    print(f"ring_f_mhz = {frequency / 1e6:.2f}")
    for index, value in enumerate(duties):
        print(f"duty_ck{index}_pct = {value:.3f}")
    print(f"duty_min_pct = {min(duties):.3f}")
    print(f"duty_max_pct = {max(duties):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"converter: {error}", file=sys.stderr)
        sys.exit(1)
