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


EDGE_LEVELS = (0.1, 0.3, 0.7, 0.9)


def rising_edge_shape(time, value, supply, after=0.0, levels=EDGE_LEVELS, edges=2):
    """Mean times at which the rising edges after `after` cross each fraction in `levels` of
    `supply`, from the edge's own crossing of half the supply (negative below it). Each level
    is taken at the rising crossing nearest to the 50 % one on its own side, so ringing after
    the edge is not taken."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2 or not np.all(np.isfinite(value)):
        raise ValueError("the edge needs a finite wave on an axis of the same length")
    middles = crossings(time, value, supply / 2)
    middles = middles[middles > after]
    if len(middles) < edges:
        raise ValueError(f"{len(middles)} rising edges after {after * 1e9:.3f} ns, {edges} needed")
    spacing = np.mean(np.diff(middles)) if len(middles) > 1 else time[-1] - time[0]
    offsets = []
    for middle in middles:
        row = []
        for level in levels:
            found = crossings(time, value, level * supply)
            side = (found <= middle) & (found > middle - spacing / 4) if level < 0.5 else \
                (found >= middle) & (found < middle + spacing / 4)
            if not np.any(side):
                raise ValueError(f"the edge at {middle * 1e9:.3f} ns never crosses {level:g} of the supply")
            row.append(found[side][-1] if level < 0.5 else found[side][0])
        offsets.append(np.array(row) - middle)
    shape = np.mean(offsets, axis=0)
    if np.any(np.diff(np.concatenate((shape[np.array(levels) < 0.5], [0.0], shape[np.array(levels) > 0.5]))) <= 0):
        raise ValueError(f"the edge's crossings are not in order: {shape * 1e12} ps")
    return shape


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


def smallest_step_pct(frequencies):
    """Smallest step between adjacent bands, in percent of the slower one. A band slower
    than the one below it gives a negative step."""
    frequencies = np.asarray(frequencies, dtype=float)
    if len(frequencies) < 2:
        raise ValueError("a step needs at least two bands")
    return float(np.min(np.diff(frequencies) / np.minimum(frequencies[:-1], frequencies[1:])) * 100)


def edge_period(edges):
    """Period of a run of edges by a least-squares line through edge time against index,
    with its standard error. A line uses every edge, so it resolves the period far better
    than the first and last edges alone."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 4:
        raise ValueError(f"only {len(edges)} edges, too few for a period")
    index = np.arange(len(edges)) - (len(edges) - 1) / 2
    period = float(np.sum(index * (edges - edges.mean())) / np.sum(index ** 2))
    residual = edges - edges.mean() - period * index
    error = float(np.sqrt(np.sum(residual ** 2) / (len(edges) - 2) / np.sum(index ** 2)))
    return period, error


def mean_drift(errors, cycles=10):
    """Mean of the last `cycles` errors less the mean of the `cycles` before them."""
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 2 * cycles:
        raise ValueError(f"only {len(errors)} errors, {2 * cycles} needed for a drift")
    return float(np.mean(errors[-cycles:]) - np.mean(errors[-2 * cycles:-cycles]))


def step_error_pct(model, transistor, cycles=20):
    """Rms difference of two phase-error sequences over the rms of the transistor one,
    both over their first `cycles` comparisons after the step."""
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if len(model) < cycles or len(transistor) < cycles:
        raise ValueError(f"{len(model)} model and {len(transistor)} transistor errors, {cycles} needed")
    model, transistor = model[:cycles], transistor[:cycles]
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(transistor))):
        raise ValueError("an error sequence holds a value that is not finite")
    scale = np.sqrt(np.mean(transistor ** 2))
    if scale == 0:
        raise ValueError("the transistor errors are all zero")
    return float(100 * np.sqrt(np.mean((model - transistor) ** 2)) / scale)


def _expm(matrix):
    # scaling and squaring of a Taylor series, ample for the few small states used here
    norm = np.max(np.sum(np.abs(matrix), axis=1))
    squarings = max(0, int(np.ceil(np.log2(max(norm, 1e-300)))) + 1)
    scaled = matrix / 2 ** squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def linear_loop_errors(step, cycles, period, current, resistance, capacitance, gain, shunt, scale=1.0,
                       offset=0.0):
    """Phase errors of a linear charge-pump loop at its reference edges after a phase step.

    The pump drives `current` for as long as the error lasts at each reference edge into
    `shunt` in parallel with `resistance` and `capacitance` in series, and the oscillator's
    fractional frequency moves by `gain` per volt on the shunt node. `scale` multiplies the
    loop gain. The filter starts `offset` volts above its lock voltage, so an oscillator
    that starts fast has a positive offset. Errors are feedback minus reference times, so a
    late feedback is positive.
    """
    if min(period, current, resistance, capacitance, gain, shunt, scale) <= 0:
        raise ValueError("every loop value must be positive")
    system = np.array([
        [-1 / (resistance * capacitance), 1 / (resistance * capacitance), 0.0],
        [1 / (resistance * shunt), -1 / (resistance * shunt), 0.0],
        [0.0, -gain * scale, 0.0],
    ])

    def advance(state, duration, drive):
        augmented = np.zeros((4, 4))
        augmented[:3, :3] = system
        augmented[1, 3] = drive / shunt
        return (_expm(augmented * duration) @ np.append(state, 1.0))[:3]

    state = np.array([float(offset), float(offset), float(step)])
    errors = []
    for _ in range(cycles):
        error = state[2]
        errors.append(error)
        width = min(abs(error), period)
        state = advance(state, width, current * np.sign(error))
        state = advance(state, period - width, 0.0)
    return np.array(errors)


def within_envelope(errors, model, margin):
    """True when every error is no larger than the model's envelope, the largest model
    error from that cycle on, plus `margin`."""
    errors = np.asarray(errors, dtype=float)
    model = np.asarray(model, dtype=float)
    if len(errors) == 0 or len(errors) > len(model):
        raise ValueError(f"{len(errors)} errors against {len(model)} model errors")
    envelope = np.maximum.accumulate(np.abs(model[::-1]))[::-1][:len(errors)]
    return bool(np.all(np.abs(errors) <= envelope + margin))


def settling_cycles(errors, drift_limit, window=10, lock_cycles=20, max_error=100e-12):
    """Fewest cycles after which a run of `errors` can stop: from there on, at every later
    cycle, the mean of the last `window` errors lies within `drift_limit` of the `window`
    before, and the last `lock_cycles` errors are all within `max_error`. Raises when the
    errors never get there."""
    errors = np.asarray(errors, dtype=float)
    need = max(2 * window, lock_cycles)
    good = np.zeros(len(errors) + 1, dtype=bool)
    for count in range(need, len(errors) + 1):
        drift = np.mean(errors[count - window:count]) - np.mean(errors[count - 2 * window:count - window])
        good[count] = abs(drift) <= drift_limit and np.all(np.abs(errors[count - lock_cycles:count]) <= max_error)
    if not good[len(errors)]:
        raise ValueError(f"the errors are not settled after {len(errors)} cycles")
    failing = np.nonzero(~good[need:])[0]
    return need if len(failing) == 0 else int(need + failing[-1] + 1)


def lock_cycle(reference, errors, feedback, period, max_error=100e-12, max_period_error=1e-3):
    """Index of the first paired reference edge from which every later error is within
    `max_error` and every feedback period that ends after it within `max_period_error` of
    `period`, or None when the last one already fails."""
    reference = np.asarray(reference, dtype=float)
    errors = np.asarray(errors, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if len(reference) != len(errors) or len(errors) == 0 or len(feedback) < 2:
        raise ValueError("lock time needs paired edges and a feedback period")
    ends = feedback[1:]
    slow = ends[np.abs(np.diff(feedback) / period - 1) > max_period_error]
    good = np.abs(errors) <= max_error
    if len(slow):
        good &= reference + errors > slow[-1]
    if not good[-1]:
        return None
    failing = np.nonzero(~good)[0]
    return 0 if len(failing) == 0 else int(failing[-1] + 1)
