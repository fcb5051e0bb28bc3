"""Reader for the text waveforms that ngspice's wrdata writes."""

import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


class Waveform:
    def __init__(self, names, columns, source):
        self.names = names
        self.columns = columns
        self.source = source

    @property
    def time(self):
        return self.columns[0]

    def __getitem__(self, name):
        key = name.lower()
        for index, column_name in enumerate(self.names):
            if column_name.lower() == key:
                return self.columns[index]
        raise WaveformError(f"{self.source}: no column {name!r} (has {', '.join(self.names)})")

    def __contains__(self, name):
        return name.lower() in (n.lower() for n in self.names)


def read(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file missing")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: waveform file is empty")

    names = lines[0].split()
    if not names or names[0].lower() != "time":
        raise WaveformError(f"{path}: first line is not a header starting with 'time'")
    if len(names) < 2:
        raise WaveformError(f"{path}: header names no signal")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}:{number}: value is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise WaveformError(f"{path}: fewer than 3 samples")

    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    # ngspice repeats a time point at breakpoints; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    columns = [data[keep, index] for index in range(len(names))]
    return Waveform(names, columns, str(path))
