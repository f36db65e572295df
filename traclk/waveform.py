"""Reading ngspice waveform files and logs."""

import math
import re
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


# ngspice only warns about these and runs on, from a state that the deck never asked for
LOG_FAULTS = re.compile(
    r"^\s*(?:error|fatal)\b|timestep too small|simulation\(s\) aborted|"
    r"(?:ic|nodeset) on non-existent node|no such vector",
    re.IGNORECASE | re.MULTILINE,
)


def check_log(text, name="ngspice"):
    """Raise SimulationError naming the first lines of an ngspice log that void its run."""
    faults = [line.strip() for line in text.splitlines() if LOG_FAULTS.search(line)]
    if faults:
        raise SimulationError(f"{name}: {' | '.join(faults[:3])}")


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
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: column {', '.join(repeated)} appears more than once")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_raw(path):
    """Read a binary ngspice raw file of one real plot, as `write` gives it.

    Returns a dict of numpy arrays keyed by vector name in lower case, the first being 'time'.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: raw file is missing")
    header = {}
    names = []
    with path.open("rb") as handle:
        while True:
            line = handle.readline()
            if not line:
                raise WaveformError(f"{path}: no binary data after the header")
            text = line.decode("ascii", errors="replace").rstrip("\n")
            if text.startswith("Binary:"):
                break
            if text.startswith("Values:"):
                raise WaveformError(f"{path}: ascii raw file, only binary is read")
            if text.startswith("\t") and "Variables" in header:
                fields = text.split()
                if len(fields) < 2:
                    raise WaveformError(f"{path}: garbled variable line '{text.strip()}'")
                names.append(fields[1].lower())
            elif ":" in text:
                key, _, value = text.partition(":")
                header[key.strip()] = value.strip()
        data = np.fromfile(handle, dtype="<f8")
    if header.get("Flags", "").lower() != "real":
        raise WaveformError(f"{path}: flags '{header.get('Flags')}', only real plots are read")
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise WaveformError(f"{path}: no variable or point count in the header") from None
    if len(names) != count:
        raise WaveformError(f"{path}: {len(names)} variables listed where the header has {count}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise WaveformError(f"{path}: vector {', '.join(repeated)} appears more than once")
    if not names or names[0] != "time":
        raise WaveformError(f"{path}: first vector is not time")
    if data.size != count * points:
        raise WaveformError(f"{path}: {data.size} values where {count} x {points} are needed")
    if points < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    data = data.reshape(points, count)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(names)}
