"""ngspice runner for the project's benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"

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

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                   r"Unable to open input file|Too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"^search stopped:",
                   re.M)


# Start-up lines of hand runs, as signoff writes them with the configuration's own [spice] init.
# A failed operating point falls back to a transient of the whole circuit, 10 us long by default,
# which ran for many minutes on a ring; 200 ns settles the bias and ends a hopeless case soon.
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa",
        "optran 1 1 1 1n 200n 0"]


class SimulationError(RuntimeError):
    """ngspice failed, or printed an error that voids its results."""


def corner():
    """The corner of this run: signoff's settings where it runs the bench, else IROTA_CORNER (default tt)."""
    if "SIGNOFF_CORNER" in os.environ:
        return dict(name=os.environ["SIGNOFF_CORNER"], process=os.environ.get("SIGNOFF_PROCESS", "tt"),
                    vdd=float(os.environ.get("SIGNOFF_VDD", 1.8)), temp=float(os.environ.get("SIGNOFF_TEMP", 27)),
                    res=os.environ.get("SIGNOFF_RES", "typ"), cap=os.environ.get("SIGNOFF_CAP", "typ"),
                    seed=os.environ.get("SIGNOFF_SEED") or None)
    name = os.environ.get("IROTA_CORNER", "tt")
    if name not in CORNERS:
        raise SimulationError(f"unknown corner {name!r}; known: {', '.join(CORNERS)}")
    seed = os.environ.get("IROTA_SEED") or None
    return dict(name=name, seed=seed, **CORNERS[name])


def header():
    """Model and corner lines for a deck: signoff's header where it runs the bench, else the kit's library."""
    if "SIGNOFF_HEADER" in os.environ:
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n'
    from .bands import header as header_at
    where = corner()
    return header_at(where["process"], where["temp"], where["vdd"], where["res"], where["cap"], where["seed"])


# Drawn cells, whose merged extraction (make extraction) hand runs take as sign-off does
DRAWN = ("delay_cell", "converter", "bias", "ring")
EXTRACTED = ROOT / "build" / "extracted"


def block_file(block):
    """The netlist of a block for a hand run: its merged extraction if drawn, else spice/BLOCK.spice.

    A drawn cell not extracted yet stops ngspice at its .include, so make extraction comes first.
    """
    if block in DRAWN:
        return EXTRACTED / f"{block}.merged.spice"
    return SPICE / (block + ".spice")


def netlist(*blocks):
    """Include lines for the leaf blocks: signoff's netlist where it runs the bench, else block_file() of each."""
    if "SIGNOFF_NETLIST" in os.environ:
        return f'.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    return "".join(f'.include "{block_file(block)}"\n' for block in blocks)


def levels(*names):
    """Include lines for the levels above the leaf blocks (ring, line, irota), always from spice/."""
    return "".join(f'.include "{SPICE / (name + ".spice")}"\n' for name in names)


def workdir(name):
    """The folder a bench writes in: signoff's run folder, or build/NAME/CORNER."""
    if "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        where = corner()
        folder = ROOT / "build" / name / (where["name"] + (f"_s{where['seed']}" if where["seed"] else ""))
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(deck, folder, name="run", timeout=None):
    """Run a deck in batch mode and return its log. Any ngspice error raises SimulationError."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck.rstrip() + "\n.end\n")
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    if "SPICE_USERINIT_DIR" not in environment:
        # Give hand runs the same start-up settings as signoff's: one thread, HSPICE-style kit parameters
        init = ROOT / "build" / "spiceinit"
        init.mkdir(parents=True, exist_ok=True)
        (init / ".spiceinit").write_text("\n".join(INIT) + "\n")
        environment["SPICE_USERINIT_DIR"] = str(init)
    # Write the log as the run goes, so a long run can be followed
    try:
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                  stdin=subprocess.DEVNULL, env=environment, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path} did not finish within {timeout} s") from None
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.split("\n") if ERROR.search(line) and "measure" not in line.lower()]
    if done.returncode != 0 or errors:
        raise SimulationError(f"{path}: " + (errors[0] if errors else f"ngspice exited with {done.returncode}"))
    return text


def values_all(text):
    """[(name, float)] of every line 'name = number' in a log, in order."""
    found = []
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found.append((name.lower(), float(number)))
        except ValueError:
            continue
    return found


def values(text):
    """{name: float} of the lines 'name = number' in a log; a failed measure is left out."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", text):
        try:
            found[name.lower()] = float(number)
        except ValueError:
            continue
    return found
