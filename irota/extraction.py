"""Wiring capacitance of extracted cells"""

import os
import re
from pathlib import Path

from .ngspice import SimulationError

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnum])?(?:f)?$", re.I)

# Ring nodes and the leaf ports that each of them joins
RING_NODES = [f"{side}{index}" for index in range(8) for side in "pn"]
CELL_OUTPUTS = ("outp", "outn")
CELL_INPUTS = ("inp", "inn")
CONVERTER_INPUTS = ("inp", "inn")


class ExtractionError(SimulationError):
    """A netlist lacks a cell or holds a line that does not parse."""


def farads(text):
    """A SPICE value such as 1.5f or 2e-15 in farads."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ExtractionError(f"capacitance {text!r} does not parse")
    value = float(match[1])
    suffix = (match[2] or "").lower()
    if suffix == "meg":
        raise ExtractionError(f"capacitance {text!r} is no capacitance")
    return value * SCALE.get(suffix, 1.0)


def subcircuit(text, name):
    """Ports and body lines of the first .subckt NAME in a netlist, with continuation lines joined."""
    lines, found, ports, body = [], False, None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if not found:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
                found, ports = True, [word.lower() for word in words[2:] if "=" not in word]
            continue
        if head == ".ends":
            return ports, body
        body.append(line)
    raise ExtractionError(f"the netlist has no complete .subckt {name}")


def node_loads(text, name):
    """Total wiring capacitance on each net of a cell: every capacitor that touches it, to ground or to another net."""
    _, body = subcircuit(text, name)
    loads = {}
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise ExtractionError(f"capacitor line {line!r} in {name} does not parse")
        first, second = words[1].lower(), words[2].lower()
        value = farads(words[3])
        if value < 0:
            raise ExtractionError(f"capacitor line {line!r} in {name} is negative")
        if first == second:
            continue
        for node in (first, second):
            loads[node] = loads.get(node, 0.0) + value
    return loads


def ring_loads(text):
    """Wiring load of each of the ring's sixteen nodes, in farads."""
    loads = node_loads(text, "ring")
    return {node: loads.get(node, 0.0) for node in RING_NODES}


def hop_load(text):
    """The ring's mean node load less what the leaf cells carry on their own ports: the wire of one hop.

    A ring node joins one cell's output, the next cell's input and one converter's input. The line is
    built of the same leaves, so this is the wiring that each of its nodes must add to match the ring's
    mean node. A ring that still places delay_cell instances carries only its own wires.
    """
    ring = ring_loads(text)
    mean = sum(ring.values()) / len(ring)
    if not flat(text, "ring"):
        return mean
    cell = node_loads(text, "delay_cell")
    converter = node_loads(text, "converter")
    leaves = (sum(cell.get(port, 0.0) for port in CELL_OUTPUTS + CELL_INPUTS) / 2
              + sum(converter.get(port, 0.0) for port in CONVERTER_INPUTS) / 2)
    return mean - leaves


def pair_load(text, name, first, second):
    """Capacitance between two nets of a cell, summed over every capacitor that joins them."""
    _, body = subcircuit(text, name)
    total = 0.0
    for line in body:
        words = line.split()
        if words[0].lower().startswith("c") and len(words) >= 4:
            if {words[1].lower(), words[2].lower()} == {first, second}:
                total += farads(words[3])
    return total


def hop_pair(text):
    """The part of the hop that joins a ring node to its partner, p_i to n_i, less what the leaves join.

    A differential pair's coupling acts at about twice its value, since the two nets swing apart,
    so the line takes it as a capacitor between its own p and n nodes, not to ground.
    """
    pairs = [pair_load(text, "ring", f"p{index}", f"n{index}") for index in range(8)]
    mean = sum(pairs) / len(pairs)
    if not flat(text, "ring"):
        return mean
    leaves = (pair_load(text, "delay_cell", "outp", "outn") + pair_load(text, "delay_cell", "inp", "inn")
              + pair_load(text, "converter", "inp", "inn"))
    return mean - leaves


def flat(text, name):
    """Whether a cell holds its leaves' devices itself, as an extraction does, or places delay_cell instances."""
    _, body = subcircuit(text, name)
    for line in body:
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x") and words[-1].lower() == "delay_cell":
            return False
    return True


def bias_wires(text):
    """The ring's wiring on vbn, vbp and vbc outside its eight cells and converters, in farads."""
    ring = node_loads(text, "ring")
    if not flat(text, "ring"):
        return {net: ring.get(net, 0.0) for net in ("vbn", "vbp", "vbc")}
    cell, converter = node_loads(text, "delay_cell"), node_loads(text, "converter")
    wires = {"vbn": ring.get("vbn", 0.0) - 8 * cell.get("vbn", 0.0),
             "vbp": ring.get("vbp", 0.0) - 8 * cell.get("vbp", 0.0),
             "vbc": ring.get("vbc", 0.0) - 8 * converter.get("vbc", 0.0)}
    if any(value < -0.5e-15 for value in wires.values()):
        raise ExtractionError(f"the ring's bias nets carry less than their cells: {wires}")
    return {net: max(value, 0.0) for net, value in wires.items()}


def side_devices(text, out="outn"):
    """Probe paths, inside a delay_cell instance, of the diode loads, vbp loads and tails on one side.

    A schematic cell places its side as a subcircuit, whose devices keep their names. An extracted
    cell is flat, with devices renumbered and merged, so they are found by their nets: a diode is an
    lvt pfet with its gate on the output, a load one with its gate on vbp, a tail an nfet on vbn.
    """
    _, body = subcircuit(text, "delay_cell")
    placed = [line.split() for line in body if line.split() and line.split()[0][0] in "Xx"]
    if any(words[-1] == "delay_cell_side" for words in placed):
        pfet, nfet = "msky130_fd_pr__pfet_01v8_lvt", "msky130_fd_pr__nfet_01v8"
        return {"diode": [f"xsidep.xdiode.{pfet}"], "load": [f"xsidep.xload.{pfet}"], "tail": [f"xtail.{nfet}"]}
    found = {"diode": [], "load": [], "tail": []}
    for words in placed:
        if len(words) < 6:
            raise ExtractionError(f"device line {' '.join(words)!r} in delay_cell does not parse")
        drain, gate, source, _, model = (word.lower() for word in words[1:6])
        probe = f"{words[0].lower()}.m{model}"
        if "pfet" in model and gate == out and out in (drain, source):
            found["diode"].append(probe)
        elif "pfet" in model and gate == "vbp" and out in (drain, source):
            found["load"].append(probe)
        elif "nfet" in model and gate == "vbn":
            found["tail"].append(probe)
    if missing := [kind for kind, probes in found.items() if not probes]:
        raise ExtractionError(f"the delay cell has no {', '.join(missing)} device on {out}")
    return found


def bench_netlist():
    """The cells that a bench simulates: signoff's netlist where it runs the bench, else those of a hand run."""
    from . import ngspice
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    paths = [ngspice.block_file(name) for name in ("delay_cell", "converter", "ring")]
    if missing := [str(path) for path in paths if not path.exists()]:
        raise ExtractionError(f"{', '.join(missing)} missing; run make extraction")
    return "\n".join(path.read_text() for path in paths)


def line_hop(extra=0.0):
    """The .param cards of the line's node wires and the hop's whole load in farads.

    line_hop_ground goes from each node to ground, extra farads added, and line_hop_pair joins each
    node to its partner, so that a line node carries the ring's mean hop as the ring does.
    """
    text = bench_netlist()
    hop, pair = hop_load(text), hop_pair(text)
    if hop < -0.1e-15 or pair < -0.1e-15:
        raise ExtractionError(f"the ring's mean node carries {hop * 1e15:.2f} fF ({pair * 1e15:.2f} fF to its "
                              f"partner) less than its leaves")
    pair = max(pair, 0.0)
    ground = max(hop - pair, 0.0) + extra
    return (f".param line_hop_ground = {ground * 1e15:.4f}f\n.param line_hop_pair = {pair * 1e15:.4f}f\n",
            ground + pair)


def merged(text):
    """An extracted netlist with each set of like parallel fingers as one device of multiplicity m.

    Magic gives every finger of a device as its own transistor, which made the drawn ring and bias
    decks take about three times the CPU. Fingers on the same four nets with the same size and
    junction geometry are one device to the models: ngspice multiplies a kit device by m, and its
    mismatch scales by mult, so both are set to the count. Capacitors and all other lines are kept.
    """
    lines, groups, order = [], {}, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    output = []
    for line in lines:
        words = line.split()
        if not (words and words[0][0] in "Xx" and len(words) > 6 and "__" in words[5] and "fet" in words[5]):
            output.append(line)
            continue
        drain, gate, source, body, model = words[1:6]
        settings = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        if len(settings) != len(words) - 6:
            raise ExtractionError(f"device line {line!r} does not parse")
        if any(key.lower() in ("m", "mult") for key in settings):
            raise ExtractionError(f"device line {line!r} is already multiplied")

        # Put drain and source in one order, with their junctions
        if source < drain:
            drain, source = source, drain
            for one, other in (("ad", "as"), ("pd", "ps")):
                if one in settings or other in settings:
                    settings[one], settings[other] = settings.get(other, "0"), settings.get(one, "0")
        key = (model, drain, gate, source, body, tuple(sorted(settings.items())))
        if key not in groups:
            groups[key] = [words[0], 0]
            order.append(key)
            output.append(key)
        groups[key][1] += 1
    text_lines = []
    for entry in output:
        if isinstance(entry, tuple):
            name, count = groups[entry]
            model, drain, gate, source, body, settings = entry
            values = " ".join(f"{key}={value}" for key, value in settings)
            multiplied = f" m={count} mult={count}" if count > 1 else ""
            text_lines.append(f"{name} {drain} {gate} {source} {body} {model} {values}{multiplied}")
        else:
            text_lines.append(entry)
    return "\n".join(text_lines) + "\n"


def main():
    import argparse
    parser = argparse.ArgumentParser(description="Merge like parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    text = merged(args.source.read_text())
    before = sum(1 for line in args.source.read_text().splitlines() if line[:1] in "Xx")
    after = sum(1 for line in text.splitlines() if line[:1] in "Xx")
    args.target.write_text(f"* Generated by irota/extraction.py from {args.source.name}, like fingers merged\n" + text)
    print(f"extraction: {args.source} -> {args.target}, {before} devices to {after}")


if __name__ == "__main__":
    main()
