#!/usr/bin/env python3
"""Resistor values at the corner against 27 C"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from irota import ngspice  # noqa: E402

# Every poly resistor type of the blocks, at one fixed size
TYPES = {"xhigh_po": (1, 10), "high_po": (1, 10)}
VOLTS = 0.1


def deck():
    resistors = "\n".join(f"v{name} top_{name} 0 dc {VOLTS}\n"
                          f"x{name} top_{name} 0 0 sky130_fd_pr__res_{name} w={w} l={l}"
                          for name, (w, l) in TYPES.items())
    currents = " ".join(f"i(v{name})" for name in TYPES)

    # Print each current at the corner, then at 27 C in the same deck
    # Read the blocks too, though no block is placed, so the run is tied to the circuit under test
    return f"""* Resistor values at the corner and at 27 C
{ngspice.header()}{ngspice.netlist("delay_cell", "bias")}
{resistors}

.control
op
echo corner_run
print {currents}
option temp=27
op
echo nominal_run
print {currents}
.endc
"""


def currents(log, marker):
    """{type: current} printed after the marker line."""
    after = log.split(marker, 1)
    if len(after) != 2:
        raise ngspice.SimulationError(f"the log has no {marker} section")
    found = dict(re.findall(r"(?m)^i\(v(\w+)\) = (\S+)\s*$", after[1].split("_run", 1)[0]))
    missing = [name for name in TYPES if name not in found]
    if missing:
        raise ngspice.SimulationError(f"no current printed for {', '.join(missing)} in the {marker} section")
    try:
        return {name: -float(found[name]) for name in TYPES}
    except ValueError as error:
        raise ngspice.SimulationError(f"unreadable current in the {marker} section: {error}") from None


def main():
    folder = ngspice.workdir("resistors")
    where = ngspice.corner()
    print(f"resistors: corner {where['name']}, {where['temp']} C, res {where['res']}", flush=True)
    log = ngspice.run(deck(), folder, "resistors")
    hot, nominal = currents(log, "corner_run"), currents(log, "nominal_run")

    # Report each type and its temperature shift
    for name in TYPES:
        if hot[name] <= 0 or nominal[name] <= 0:
            raise ngspice.SimulationError(f"res_{name} carries no current")
        ratio = nominal[name] / hot[name]
        print(f"res_{name}_kohm = {VOLTS / hot[name] / 1e3:.4f}")
        print(f"res_{name}_kohm_27c = {VOLTS / nominal[name] / 1e3:.4f}")
        print(f"res_{name}_ratio = {ratio:.5f}")
        print(f"res_{name}_shift_pct = {100 * abs(ratio - 1):.3f}")


if __name__ == "__main__":
    try:
        main()
    except ngspice.SimulationError as error:
        print(f"resistors: {error}", file=sys.stderr)
        sys.exit(1)
