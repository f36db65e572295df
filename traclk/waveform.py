"""Reading ngspice waveform files."""

import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path):
    """Read a file written by ngspice `wrdata` with wr_singlescale and wr_vecnames set.

    Returns a dict of numpy arrays keyed by vector name, the first being 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: waveform file is missing")
    with path.open() as handle:
        header = handle.readline().split()
        if not header:
            raise WaveformError(f"{path}: waveform file is empty")
        if header[0] != "time":
            raise WaveformError(f"{path}: first column is '{header[0]}', not time "
                                "(set wr_singlescale and wr_vecnames before wrdata)")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} columns where the header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not all(math.isfinite(value) for value in values):
                raise WaveformError(f"{path}:{number}: value is not finite")
            rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = np.array(rows)
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    names = [name.lower() for name in header]
    return {name: data[:, index] for index, name in enumerate(names)}
