"""Figures from waveforms: edge times, frequency, phase error, lock and power."""

import numpy as np


def crossings(time, value, threshold, rising=True):
    """Times at which value crosses threshold, by linear interpolation between points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - threshold
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    before, after = value[index], value[index + 1]
    fraction = before / (before - after)
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, threshold, skip=2):
    """Mean frequency in Hz over the rising crossings after the first `skip`."""
    edges = crossings(time, value, threshold)[skip:]
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} rising edges after skipping {skip}, too few for a frequency")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def pair_edges(reference, feedback, period):
    """Pairs each reference edge with the feedback edge nearest to it, within half a period.

    Returns the reference times and the errors t_feedback - t_reference (positive when
    the feedback is late). Reference edges with no feedback edge that near are dropped.
    """
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(feedback) == 0:
        return reference[:0], reference[:0]
    position = np.clip(np.searchsorted(feedback, reference), 1, len(feedback) - 1) if len(feedback) > 1 \
        else np.zeros(len(reference), dtype=int)
    earlier = feedback[np.maximum(position - 1, 0)]
    later = feedback[position]
    nearest = np.where(np.abs(earlier - reference) <= np.abs(later - reference), earlier, later)
    error = nearest - reference
    keep = np.abs(error) < period / 2
    return reference[keep], error[keep]


def phase_errors(reference, feedback, period, cycles=20):
    """Errors of the last `cycles` reference edges that have a feedback edge near them."""
    times, error = pair_edges(reference, feedback, period)
    if len(error) < cycles:
        raise ValueError(f"only {len(error)} paired edges, {cycles} needed")
    return error[-cycles:]


def static_phase_error(reference, feedback, period, cycles=20):
    """Signed mean of feedback minus reference edge times over the last `cycles`."""
    return float(np.mean(phase_errors(reference, feedback, period, cycles)))


def phase_error_magnitude(reference, feedback, period, cycles=20):
    """Static phase error as the figure reports it: the size of the signed mean, so a
    feedback that settles early counts as much as one that settles late."""
    return abs(static_phase_error(reference, feedback, period, cycles))


def is_locked(reference, feedback, period, cycles=20, max_error=100e-12, max_period_error=1e-3):
    """Lock as the plan defines it: over the last `cycles` reference cycles every phase
    error is within max_error and every feedback period within max_period_error of the
    reference period."""
    try:
        error = phase_errors(reference, feedback, period, cycles)
    except ValueError:
        return False
    feedback = np.asarray(feedback, dtype=float)
    if len(feedback) < cycles + 1:
        return False
    periods = np.diff(feedback[-(cycles + 1):])
    return bool(np.all(np.abs(error) <= max_error)
                and np.all(np.abs(periods / period - 1) <= max_period_error))


def average_power(time, current, supply, start, stop):
    """Mean power drawn from a supply of `supply` volts between start and stop, where
    `current` is the current out of the supply's positive terminal (ngspice's branch
    current of a supply is negative when it delivers power)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"window {start} to {stop} s lies outside the run, {time[0]} to {time[-1]} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    charge = np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))
    return supply * charge / (stop - start)


def band_overlap_pct(bands):
    """Least overlap of adjacent bands, in percent of the lower band's span.

    `bands` holds (f_low, f_high) for each band, from the slowest band to the fastest.
    A gap between two bands gives a negative overlap.
    """
    if len(bands) < 2:
        raise ValueError("overlap needs at least two bands")
    worst = None
    for (low_bottom, low_top), (high_bottom, high_top) in zip(bands, bands[1:]):
        span = low_top - low_bottom
        if span <= 0:
            raise ValueError(f"band from {low_bottom} to {low_top} has no span")
        shared = min(low_top, high_top) - max(low_bottom, high_bottom)
        overlap = 100 * shared / span
        worst = overlap if worst is None else min(worst, overlap)
    return worst


def largest_step_pct(frequencies):
    """Largest step between adjacent bands, in percent of the slower one."""
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 2:
        raise ValueError("a step needs at least two bands")
    return float(np.max(np.abs(np.diff(frequencies)) / np.minimum(frequencies[:-1], frequencies[1:])) * 100)
