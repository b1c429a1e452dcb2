"""Corners and model lines"""

import os
import re
from pathlib import Path

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
PASSIVES = ("typ", "low", "high")

# Corners of the specification, for runs outside signoff
CORNERS = {
    "tt": dict(process="tt", vdd=1.8, temp=27, res="typ", cap="typ"),
    "ss_hot": dict(process="ss", vdd=1.71, temp=125, res="high", cap="high"),
    "ff_cold": dict(process="ff", vdd=1.89, temp=-40, res="low", cap="low"),
}

# Crossings of the specification's ranges, for runs outside signoff
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
    "ff_hot": dict(process="ff", vdd=1.71, temp=125, res="low", cap="low"),
    "ss_hot_res_low": dict(process="ss", vdd=1.71, temp=125, res="low", cap="low"),
    "ff_cold_res_high": dict(process="ff", vdd=1.89, temp=-40, res="high", cap="high"),
}
CORNERS.update(CROSSINGS)


class SimulationError(RuntimeError):
    """ngspice failed, printed an error that voids its results, or was asked for a point the kit cannot give."""


def _section(path, name):
    text = Path(path).read_text()
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found:
        raise SimulationError(f"no section {name} in {path}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {Path(path).parent / words[1]}"
        elif line.startswith("."):
            yield line


def header(process, temp, vdd, res="typ", cap="typ", seed=None, library=None):
    """Model, corner and supply lines for one point, read from the kit's library."""
    if res not in PASSIVES or cap not in PASSIVES:
        raise SimulationError(f"res and cap must each be one of {', '.join(PASSIVES)}")
    if (res == "typ") != (cap == "typ"):
        raise SimulationError("the kit's passive corners pair a non-typical res with a non-typical cap")
    library = Path(library or LIBRARY)
    lines = list(_section(library, process + ("_mm" if seed else "")))

    # Swap the passive corner in, since the kit pairs it with typical devices only
    if res != "typ":
        text = "\n".join(lines).replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        lines = text.split("\n")
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"
