"""ngspice runner for the project's benches."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

# Corner table and model lines, shared with the band figures
from . import corners
from .corners import CORNERS, CROSSINGS, LIBRARY, SimulationError  # noqa: F401

ROOT = Path(__file__).resolve().parent.parent
SPICE = ROOT / "spice"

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
    where = corner()
    return corners.header(where["process"], where["temp"], where["vdd"], where["res"], where["cap"], where["seed"])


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


# Plain decks of the benches, run by hand at IROTA_CORNER with the models and blocks that signoff would give
FAILED_MEASURE = re.compile(r"(?mi)^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*\bfailed!\s*$")


def deck_blocks(text):
    """The project's blocks that a deck instantiates, in its own subcircuits too, in order of first use."""
    found, control = [], False
    for line in text.split("\n"):
        words = re.split(r"(?i)\s+params:", line)[0].split()
        first = words[0].lower() if words else ""
        control = first == ".control" or control and first != ".endc"
        if control or not first.startswith("x"):
            continue
        name = [word for word in words[1:] if "=" not in word][-1].lower()
        if (name in DRAWN or (SPICE / f"{name}.spice").exists()) and name not in found:
            found.append(name)
    return found


def deck(path):
    """A bench's plain deck with the models and its blocks placed after its title line."""
    title, _, body = Path(path).read_text().partition("\n")
    return f"{title}\n{header()}{netlist(*deck_blocks(body))}{body}"


def run_deck(path):
    """Run a bench's plain deck in its work folder and return [(name, value)] of the figures it printed."""
    path = Path(path)
    log = run(deck(path), workdir(path.stem), path.stem)
    failed = FAILED_MEASURE.findall(log)
    if failed:
        raise SimulationError(f"{path}: the measure {failed[0]} found nothing")
    return values_all(log)


def main():
    parser = argparse.ArgumentParser(description="Run a bench's plain deck at IROTA_CORNER and print its figures.")
    parser.add_argument("deck", help="the deck, such as benches/tap_path.sp")
    path = Path(parser.parse_args().deck)
    print(f"{path.stem}: {path} at {corner()['name']}", flush=True)
    try:
        figures = run_deck(path)
    except SimulationError as error:
        print(f"{path.stem}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
