"""Charge per reference cycle, static phase error and reference spur from a pump run in lock."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from traclk.measure import crossings
from traclk.waveform import WaveformError, read_wrdata

LOCK_COLUMNS = ("i(vcharge)", "v(vctrl)", "v(vrep)", "v(vtune)", "v(ref)", "v(fb)")


def integral(time, value, start, stop):
    """Trapezoidal integral of value from start to stop, with the ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} s lies outside the run, {time[0]} to {time[-1]} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(grid)))


def rising_edges(time, value):
    """Rising crossings of a clock at half its swing."""
    value = np.asarray(value, dtype=float)
    return crossings(time, value, (value.max() + value.min()) / 2)


def reference_window(time, reference, settle, cycles):
    """Start and period of `cycles` whole reference cycles, beginning a quarter period before
    rising edge number `settle`.

    The window's ends then lie between the falling and the rising clock edges. At a falling
    edge the ammeter current rings from one time point to the next, and an end placed there
    moved single cycles by 0.1 fC."""
    edges = rising_edges(time, reference)
    if len(edges) < settle + cycles:
        raise ValueError(f"{len(edges)} reference edges, {settle + cycles} needed")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    return edges[settle] - period / 4, period


def cycle_charges(time, current, start, period, cycles):
    """Charge of each of `cycles` periods from start."""
    return np.array([integral(time, current, start + k * period, start + (k + 1) * period)
                     for k in range(cycles)])


def check_settled(charges, absolute=0.3e-15, relative=0.1):
    """Raise unless the charges of successive cycles agree within `absolute` plus
    `relative` of their mean size, so a run still recovering from its start is refused."""
    charges = np.asarray(charges, dtype=float)
    if len(charges) < 2 or not np.all(np.isfinite(charges)):
        raise ValueError("a settling check needs at least two finite cycle charges")
    spread = float(charges.max() - charges.min())
    if spread > absolute + relative * abs(float(charges.mean())):
        raise ValueError(f"cycle charges spread over {spread * 1e15:.3f} fC, the run has not settled")


def pump_gain(charge_aligned, charge_late, delay):
    """Pump current seen through the PFD: the change in charge per cycle for a feedback
    edge `delay` seconds late."""
    if delay <= 0:
        raise ValueError(f"feedback delay of {delay} s, it must be late")
    gain = (charge_late - charge_aligned) / delay
    if gain <= 0:
        raise ValueError(f"late feedback moved the charge by {charge_late - charge_aligned} C, "
                         "which is not an up correction")
    return gain


def implied_error(charge, gain):
    """Static phase error (feedback minus reference) at which the pump's offset charge per
    cycle is cancelled, positive when the loop must settle with the feedback late."""
    if gain <= 0:
        raise ValueError(f"pump gain of {gain} A")
    return -charge / gain


def tone_amplitude(time, value, frequency, start, cycles, points=100):
    """Amplitude of the component at `frequency` over whole cycles from start.

    The waveform is resampled on a uniform grid and fitted with an offset, a straight line
    and the tone together, so a drift over the window does not leak into the tone.
    """
    if frequency <= 0 or cycles < 1:
        raise ValueError("a tone needs a positive frequency and at least one cycle")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    span = cycles / frequency
    if not (time[0] <= start and start + span <= time[-1]):
        raise ValueError(f"window {start} to {start + span} s lies outside the run, {time[0]} to {time[-1]} s")
    grid = start + (np.arange(cycles * points) + 0.5) * span / (cycles * points)
    samples = np.interp(grid, time, value)
    angle = 2 * math.pi * frequency * (grid - start)
    basis = np.column_stack([np.ones_like(grid), (grid - start) / span - 0.5, np.cos(angle), np.sin(angle)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(coefficients[2], coefficients[3]))


def spur_dbc(kvco, amplitude, reference):
    """Reference spur of a narrowband FM tone: each sideband is beta / 2 of the carrier,
    with beta = kvco * amplitude / reference (kvco in Hz/V, amplitude in V)."""
    if kvco <= 0 or amplitude <= 0 or reference <= 0:
        raise ValueError(f"spur needs a positive gain, ripple and reference, not {kvco}, {amplitude}, {reference}")
    return 20 * math.log10(kvco * amplitude / (2 * reference))


@dataclass
class LockRun:
    charge: float
    charges: np.ndarray
    vrep_error: float
    ripple: float
    skew: float
    frequency: float


def lock_run(path, settle=2, cycles=4):
    """Figures of one lock run written by wrdata with the columns of LOCK_COLUMNS.

    charge: mean charge per cycle into the filter; vrep_error: mean vrep - vctrl;
    ripple: amplitude of the reference tone on vtune; skew: mean feedback minus reference
    edge time at the PFD inputs.
    """
    data = read_wrdata(path)
    missing = [name for name in LOCK_COLUMNS if name not in data]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)}")
    time = data["time"]
    start, period = reference_window(time, data["v(ref)"], settle, cycles)
    stop = start + cycles * period
    charges = cycle_charges(time, data["i(vcharge)"], start, period, cycles)
    offset = integral(time, data["v(vrep)"] - data["v(vctrl)"], start, stop) / (stop - start)
    ripple = tone_amplitude(time, data["v(vtune)"], 1 / period, start, cycles)

    reference = rising_edges(time, data["v(ref)"])
    feedback = rising_edges(time, data["v(fb)"])
    reference = reference[(reference > start) & (reference < stop)]
    feedback = feedback[(feedback > start) & (feedback < stop)]
    if len(reference) != cycles or len(feedback) != cycles:
        raise ValueError(f"{path}: {len(reference)} reference and {len(feedback)} feedback edges "
                         f"in a window of {cycles} cycles")
    skew = float(np.mean(feedback - reference))
    return LockRun(float(np.mean(charges)), charges, float(offset), ripple, skew, 1 / period)


def read_figures(path):
    """Lines of the form `name = number`, as a dict; anything else is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: file is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not equals or not name.strip() or not math.isfinite(value):
            raise ValueError(f"{path}:{number}: not a figure: '{line.strip()}'")
        figures[name.strip()] = value
    if not figures:
        raise ValueError(f"{path}: no figures")
    return figures
