#!/usr/bin/env python3
"""Ring bands at the crossings of the specification's ranges"""

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import ring  # noqa: E402
from irota import bands, measure, ngspice, waveform  # noqa: E402


# Run the ends of the control window only, since the rows need no alpha
POINTS = [0.5, 1.2]


def simulate(name, folder):
    point = bands.CROSSINGS[name]
    where = folder / name
    where.mkdir(parents=True, exist_ok=True)
    start = time.time()
    ngspice.run(ring.deck(where, bands.header(**point), point["vdd"], POINTS), where, "ring")
    print(f"ring_crossings: {name} ({point['process']}, {point['temp']} C, {point['vdd']} V, res {point['res']}) "
          f"simulated in {time.time() - start:.0f} s", flush=True)
    return ring.table(where, POINTS)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="crossing points simulated at once")
    jobs = parser.parse_args().jobs
    folder = ngspice.workdir("ring_crossings")
    print(f"ring_crossings: {len(bands.CROSSINGS)} points, {jobs} at once", flush=True)

    # Simulate every crossing point
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        tables = dict(zip(bands.CROSSINGS, pool.map(lambda name: simulate(name, folder), bands.CROSSINGS)))

    # Report each point, then the worst
    for name, found in tables.items():
        ring.report(found, prefix=f"{name}_")
    print(f"crossing_floor_mhz = {max(bands.floor(found) for found in tables.values()):.2f}")
    print(f"crossing_ceiling_mhz = {min(bands.ceiling(found) for found in tables.values()):.2f}")
    print(f"crossing_overlap_pct = {min(bands.worst_overlap(found) for found in tables.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError, waveform.WaveformError, bands.BandError) as error:
        print(f"ring_crossings: {error}", file=sys.stderr)
        sys.exit(1)
