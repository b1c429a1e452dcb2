"""ngspice wrdata reader"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """A waveform file is missing, incomplete or unreadable."""


class Waveforms:
    """Vectors of one run on a common time scale, looked up by name without regard to case."""

    def __init__(self, time, vectors, scale="time"):
        self.time = time
        self.scale = scale
        self._vectors = {name.lower(): values for name, values in vectors.items()}
        self.names = list(vectors)

    def __getitem__(self, name):
        try:
            return self._vectors[name.lower()]
        except KeyError:
            raise KeyError(f"no vector {name!r}; the file holds {', '.join(self.names)}") from None

    def __contains__(self, name):
        return name.lower() in self._vectors

    def __len__(self):
        return len(self.time)


def _garbled(path, data, first):
    for number, line in enumerate(data, first):
        for word in line.split():
            try:
                if not np.isfinite(float(word)):
                    raise ValueError
            except ValueError:
                return WaveformError(f"{path}, line {number}: {word!r} is not a finite number")
    return WaveformError(f"{path}: values are not finite numbers")


def read_wrdata(path, names):
    """Read a file that wrdata wrote under wr_singlescale and wr_vecnames, holding exactly the vectors names."""
    path = Path(path)
    names = [names] if isinstance(names, str) else list(names)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = path.read_text(errors="replace").splitlines()

    # Check header names
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveformError(f"{path}: the waveform file is empty")
    header = lines[0].split()
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise WaveformError(f"{path}: header names {header[1:]} do not match the expected {names} "
                            "(write the file with wr_singlescale and wr_vecnames set)")
    data = lines[1:]
    if not data:
        raise WaveformError(f"{path}: the header is followed by no data rows")

    # Check column counts
    columns = len(header)
    counts = np.array([len(line.split()) for line in data])
    wrong = np.flatnonzero(counts != columns)
    if len(wrong):
        row = int(wrong[0])
        raise WaveformError(f"{path}, line {row + 2}: {counts[row]} columns instead of {columns} "
                            "(truncated or garbled file)")

    # Convert all rows at once
    try:
        table = np.array(" ".join(data).split(), dtype=float).reshape(len(data), columns)
    except ValueError:
        raise _garbled(path, data, 2) from None
    if not np.all(np.isfinite(table)):
        raise _garbled(path, data, 2)

    # Accept a repeated time point, which wrdata writes at a breakpoint, and refuse time going back
    time = table[:, 0]
    backward = np.flatnonzero(np.diff(time) < 0)
    if len(backward):
        row = int(backward[0]) + 1
        raise WaveformError(f"{path}, line {row + 2}: {header[0]} {time[row]:.9g} goes back "
                            f"from {time[row - 1]:.9g}")
    vectors = {name: table[:, i + 1] for i, name in enumerate(names)}
    return Waveforms(time, vectors, header[0])
