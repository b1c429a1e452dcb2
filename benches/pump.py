"""Charge pump testbench: currents over vctrl and reference spur at lock."""

import argparse
import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from irota import blocks, loopstart, measure, ngspice, waveform  # noqa: E402
from irota.blocks import DRIVE, bits, code_sources  # noqa: E402

IU = 2e-6
SETTINGS = {8: 1, 17: 3, 20: 3}
LOCK_VCTRL = 0.5
SWEEP_VDD = 1.71
SWEEP_POINTS = [0.25, 0.35, 0.5, 0.65, 0.85, 1.0, 1.2, 1.35, 1.45]
WINDOW = (0.5, 1.2)
SWEEP_CODE = 20
NULL_CYCLES = 5
LOCK_CYCLES = 14
DFT_CYCLES = 8
RING_BAND = 3
RING_POINTS = (0.5, 0.55)
RING_CYCLES = 8
START_CODE = 8
START_LAG = 500e-12
START_PERIODS = 12
SWITCHES = {"up": ("xpso", "xpsd", "pfet"), "down": ("xnso", "xnsd", "nfet")}


def sweep_deck():
    """Static up or down at VDD 1.71 V with vctrl held by a source."""
    return blocks.pump_sweep_deck(SWEEP_VDD, SWEEP_CODE, SWEEP_POINTS, dump=True)


def lock_deck(folder, vdd, offsets, cycles, name):
    """PFD, pump and filter with ref and fb from driven edges, one run per k."""
    runs = []
    for k, offset in offsets.items():
        period = k / 312.5e6
        alters = "\n".join(f"alter vk{bit} dc={value}" for bit, value in enumerate(bits(k, vdd)))
        runs.append(f"""{alters}
alterparam period={period}
alterparam offset={offset}
reset
tran {period / 500:.4g} {cycles * period + 2e-9:.4g}
wrdata {folder / f'{name}_k{k}.txt'} v(vctrl) i(vmeter)
echo lock run k={k} done
""")
    return f"""* Pump ripple at lock
{ngspice.header()}{ngspice.netlist('pfd', 'pump', 'filter')}
.option method=trap
.param period=25.6n offset=0

{DRIVE}
* supplies and code
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{code_sources(8, vdd)}
Ven ensource 0 {{vdd}}
Ren ensource en 1k

* reference and feedback edges
Vref refsrc 0 PULSE({{vdd}} 0 2n 100p 100p {{period / 2 - 100p}} {{period}})
Vfb fbsrc 0 PULSE({{vdd}} 0 {{2n + offset}} 100p 100p {{period / 2 - 100p}} {{period}})
Xdref refsrc ref vdd vss drive
Xdfb fbsrc fb vdd vss drive

* detector, pump and filter, the pump current measured on its way in
Xpfd ref fb en up upb dn dnb vdd vss pfd
Xpump up upb dn dnb k0 k1 k2 k3 k4 pumpout vdd vss pump
Vmeter pumpout vctrl 0
Vpre presetsource 0 0.85
Rpre presetsource vpre 2k
Xfilter vctrl vss vpre vdd vss filter
.ic v(vctrl)={LOCK_VCTRL} v(xfilter.zero)={LOCK_VCTRL}

.control
set wr_singlescale
set wr_vecnames
{"".join(runs)}
.endc
"""


def switch_currents(prefix):
    """Device current vectors of the two steering switches of each source, whose sum is that source's current."""
    return {source: [f"@m.{prefix}xpump.{switch}.msky130_fd_pr__{kind}_01v8[id]" for switch in (out, dump)]
            for source, (out, dump, kind) in SWITCHES.items()}


def start_deck(folder, vdd):
    """PFD, pump and filter at k = 8, disabled from the operating point, then enabled with the feedback lagging."""
    period = START_CODE / 312.5e6
    enable = 2e-9 + 1.5 * period
    currents = switch_currents("")
    vectors = ["v(ref)", "v(fb)", "v(en)"] + currents["up"] + currents["down"]
    return f"""* Pump currents from enable
{ngspice.header()}{ngspice.netlist('pfd', 'pump', 'filter')}
.option method=trap klu

{DRIVE}
* supplies, code and enable
Vdd vdd 0 {{vdd}}
Vss vss 0 0
{code_sources(START_CODE, vdd)}
Ven ensource 0 PULSE(0 {{vdd}} {enable:.6g} 100p 100p 1 2)
Ren ensource en 1k

* reference and feedback edges
Vref refsrc 0 PULSE({{vdd}} 0 2n 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
Vfb fbsrc 0 PULSE({{vdd}} 0 {2e-9 + START_LAG:.6g} 100p 100p {period / 2 - 100e-12:.6g} {period:.6g})
Xdref refsrc ref vdd vss drive
Xdfb fbsrc fb vdd vss drive

* detector, pump and filter
Xpfd ref fb en up upb dn dnb vdd vss pfd
Xpump up upb dn dnb k0 k1 k2 k3 k4 vctrl vdd vss pump
Vpre presetsource 0 0.85
Rpre presetsource vpre 2k
Xfilter vctrl vss vpre vdd vss filter
.ic v(vctrl)={LOCK_VCTRL} v(xfilter.zero)={LOCK_VCTRL}

.control
save all {" ".join(currents["up"] + currents["down"])}
tran {period / 500:.4g} {2e-9 + START_PERIODS * period:.6g}
set wr_singlescale
set wr_vecnames
wrdata {folder / 'start.txt'} {" ".join(vectors)}
.endc
""", vectors


def start_currents(folder, vdd):
    """Up and down source currents over the first comparison after enable against the last period."""
    deck, vectors = start_deck(folder, vdd)
    ngspice.run(deck, folder, "start")
    data = waveform.read_wrdata(folder / "start.txt", vectors)
    time, level = data.time, vdd / 2
    enable = measure.crossings(time, data["v(en)"], level, "rise")
    references = measure.crossings(time, data["v(ref)"], level, "rise")
    references = references[references > enable[0]] if len(enable) == 1 else []
    if len(references) < 2:
        raise measure.MeasureError("the start run holds no reference edge after one enable edge")
    period = references[1] - references[0]
    first = (references[0] - period / 2, references[0] + period / 2)
    final = (time[-1] - period, time[-1])
    errors = {}
    for source, (out, dump) in switch_currents("").items():
        errors[source] = loopstart.current_error_pct(time, data[out] + data[dump], first, final)
    return errors


def ring_deck(folder):
    """Bias and ring at one band and two control voltages."""
    runs = []
    for index, point in enumerate(RING_POINTS):
        runs.append(f"""alter vcontrol dc={point}
tran 20p 60n
wrdata {folder / f'ring{index}.txt'} v(xring.p1) v(xring.n1)
echo ring point vctrl={point} done
""")
    return f"""* Ring gain at the corner
{ngspice.header()}{ngspice.netlist('delay_cell', 'converter', 'bias', 'tap_mux', 'ring')}
.option method=trap klu

* supply, control and band
Vdd vdd 0 {{vdd}}
Vcontrol vsource 0 {RING_POINTS[0]}
Rcontrol vsource vctrl 1k
Ccontrol vctrl 0 2.5p
{chr(10).join(f"Vband{bit} band{bit} 0 {{vdd * {(RING_BAND >> bit) & 1}}}" for bit in range(3))}

* bias and ring, ck0 with its divider load
Xbias vctrl band0 band1 band2 vbn vbp vbc vpre vdd 0 bias
Xring vbn vbp vbc ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 ring
Xdivider ck0 0 0 0 0 dividerout vdd 0 tap_mux
.ic v(xring.p0)={{vdd}} v(xring.n0)=1.0

.control
set wr_singlescale
set wr_vecnames
{"".join(runs)}
.endc
"""


def ring_gain(folder):
    """Relative ring gain (1/f)df/dvctrl at the low end of the window."""
    ngspice.run(ring_deck(folder), folder, "ring")
    frequencies = []
    for index in range(len(RING_POINTS)):
        data = waveform.read_wrdata(folder / f"ring{index}.txt", ["v(xring.p1)", "v(xring.n1)"])
        frequencies.append(measure.frequency(data.time, data["v(xring.p1)"] - data["v(xring.n1)"], 0.0, cycles=RING_CYCLES))
    return (frequencies[1] - frequencies[0]) / (RING_POINTS[1] - RING_POINTS[0]) / frequencies[0]


def net_charges(folder, vdd):
    """Net charge a cycle into vctrl with ref and fb in phase, for each k."""
    ngspice.run(lock_deck(folder, vdd, {k: 0.0 for k in SETTINGS}, NULL_CYCLES, "null"), folder, "null")
    charges = {}
    for k in SETTINGS:
        period = k / 312.5e6
        data = waveform.read_wrdata(folder / f"null_k{k}.txt", ["v(vctrl)", "i(vmeter)"])
        end = data.time[-1]
        grid = numpy.linspace(end - 2 * period, end, 4001)
        current = numpy.interp(grid, data.time, data["i(vmeter)"])
        charges[k] = float(numpy.sum((current[1:] + current[:-1]) / 2 * numpy.diff(grid)) / 2)
    return charges


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ring-gain", type=float, help="ring gain in 1/V, in place of simulating the ring")
    options = parser.parse_args()

    where = ngspice.corner()
    folder = ngspice.workdir("pump")
    vdd = where["vdd"]
    print(f"pump bench at {where['name']}", flush=True)

    # sweep the currents at 1.71 V
    print(f"sweeping up and down currents at k = {SWEEP_CODE}", flush=True)
    text = ngspice.run(sweep_deck(), folder, "sweep")
    currents = [abs(float(line.split("=")[1])) * 1e6 for line in text.splitlines() if line.startswith("i(vcontrol)")]
    if len(currents) != 2 * len(SWEEP_POINTS):
        raise ngspice.SimulationError(f"expected {2 * len(SWEEP_POINTS)} sweep points, got {len(currents)}")
    up = dict(zip(SWEEP_POINTS, currents[:len(SWEEP_POINTS)]))
    down = dict(zip(SWEEP_POINTS, currents[len(SWEEP_POINTS):]))
    dump = [float(line.split("=")[1]) * 1e3 for line in text.splitlines() if line.startswith("v(xpump.dump)")]
    if len(dump) != len(SWEEP_POINTS):
        raise ngspice.SimulationError(f"expected {len(SWEEP_POINTS)} dump offsets, got {len(dump)}")
    dump_window = [error for point, error in zip(SWEEP_POINTS, dump) if WINDOW[0] <= point <= WINDOW[1]]
    mismatch = max(abs(up[v] - down[v]) / ((up[v] + down[v]) / 2) * 100
                   for v in SWEEP_POINTS if WINDOW[0] <= v <= WINDOW[1])

    # currents from enable
    print("starting the pump from enable", flush=True)
    enabled = start_currents(folder, vdd)

    # measure the ring gain
    if options.ring_gain is not None:
        alpha = options.ring_gain
        print(f"ring gain given as {alpha} /V", flush=True)
    else:
        print(f"simulating the ring at band {RING_BAND}", flush=True)
        alpha = ring_gain(folder)

    # null the mismatch charge, as the loop does at lock
    print("finding the static phase offset of lock", flush=True)
    charges = net_charges(folder, vdd)
    offsets = {k: -charges[k] / (k * IU * vdd / 1.8) for k in SETTINGS}

    # run at lock and take the ripple at the comparison rate
    print("running at lock", flush=True)
    ngspice.run(lock_deck(folder, vdd, offsets, LOCK_CYCLES, "lock"), folder, "lock")
    spurs = {}
    for k, m in SETTINGS.items():
        fcmp = 312.5e6 / k
        kvco = alpha * 2.5e9 * m / k
        data = waveform.read_wrdata(folder / f"lock_k{k}.txt", ["v(vctrl)", "i(vmeter)"])
        span = DFT_CYCLES / fcmp
        start = numpy.interp(data.time[-1] - span, data.time, data["v(vctrl)"])
        drift = (data["v(vctrl)"][-1] - start) / span
        ripple = data["v(vctrl)"] - drift * data.time
        amplitude = measure.fundamental(data.time, ripple, fcmp, DFT_CYCLES)
        spurs[k] = 20 * math.log10(kvco * amplitude / (2 * fcmp))
        print(f"  k = {k}: offset {offsets[k] * 1e12:.2f} ps, ripple {amplitude * 1e6:.3f} uV, "
              f"drift {drift * 1e-3:.3f} mV/us", flush=True)

    print(f"ring_gain_per_v = {alpha:.4f}")
    for point in SWEEP_POINTS:
        name = f"{point:.2f}".replace(".", "p")
        print(f"iup_ua_{name} = {up[point]:.3f}")
        print(f"idn_ua_{name} = {down[point]:.3f}")
    print(f"updn_mismatch_pct = {mismatch:.2f}")
    print(f"dump_offset_mv = {max(dump, key=abs):.2f}")
    print(f"dump_offset_window_mv = {max(dump_window, key=abs):.2f}")
    print(f"start_up_current_pct = {enabled['up']:.2f}")
    print(f"start_down_current_pct = {enabled['down']:.2f}")
    for k in SETTINGS:
        print(f"spur_dbc_k{k} = {spurs[k]:.1f}")
    print(f"spur_dbc = {max(spurs.values()):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError) as error:
        print(f"pump: {error}", file=sys.stderr)
        sys.exit(1)
