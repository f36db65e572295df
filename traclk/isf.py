"""Impulse sensitivity function of an oscillator from charge kicks in a transient."""

import math

import numpy as np

from traclk.measure import crossings


class IsfError(ValueError):
    pass


def kick_times(start, period, count, spacing, stride=1):
    """Kick instants `spacing` cycles plus stride/count of a cycle apart. With stride and
    count coprime the kicks fall once on every count-th of the cycle, and a stride near a
    third spreads the first few kicks over the whole cycle."""
    if count < 2 or spacing < 1:
        raise IsfError(f"{count} kicks {spacing} cycles apart cannot cover a cycle")
    if not 0 < stride < count or math.gcd(stride, count) != 1:
        raise IsfError(f"a stride of {stride} does not step through all {count} phases")
    return start + np.arange(count) * (spacing + stride / count) * period


def edge_series(time, waves, threshold):
    """Rising and falling crossings of every wave, keyed by (name, direction)."""
    series = {}
    for name, value in waves.items():
        for rising in (True, False):
            edges = crossings(time, value, threshold, rising=rising)
            if len(edges) < 3:
                raise IsfError(f"{name}: only {len(edges)} {'rising' if rising else 'falling'} edges")
            series[(name, rising)] = edges
    return series


def _paired_offsets(reference, kicked, start, stop, period):
    """Kicked minus reference time of every edge between start and stop, each kicked edge
    paired with the nearest reference edge of its own series."""
    offsets = []
    for key, edges in kicked.items():
        if key not in reference:
            raise IsfError(f"edge series {key} is missing from the reference run")
        inside = edges[(edges >= start) & (edges < stop)]
        base = reference[key]
        for edge in inside:
            nearest = base[np.argmin(np.abs(base - edge))]
            if abs(nearest - edge) > period / 4:
                raise IsfError(f"edge at {edge * 1e9:.4f} ns of {key} has no reference edge "
                               "within a quarter period; the kick is too large")
            offsets.append(edge - nearest)
    return np.array(offsets)


def phase_shifts(reference, kicked, kicks, period, node, settle=1.5, guard=0.1, stop=None):
    """Phase of each kick in the kicked node's cycle, and the phase shift it leaves.

    `reference` and `kicked` map (name, rising) to edge times of the unkicked and the
    kicked run. The shift is the change of the kicked run's lead over the reference between
    the cycle before the kick and the cycles from `settle` periods after it to the next
    kick, in radians, positive when the edges come earlier. The phase is measured from the
    kicked node's last rising edge before the kick, in radians from 0 to 2 pi. The last
    kick's edges end at `stop`, or two cycles after its settling time.
    """
    kicks = np.asarray(kicks, dtype=float)
    if len(kicks) < 2:
        raise IsfError("at least two kicks are needed")
    rising = kicked.get((node, True))
    if rising is None:
        raise IsfError(f"no rising edges of the kicked node {node}")
    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        if index + 1 < len(kicks):
            end = kicks[index + 1] - guard * period
        else:
            end = stop if stop is not None else kick + (settle + 2) * period
        before = _paired_offsets(reference, kicked, kick - period, kick - guard * period, period)
        after = _paired_offsets(reference, kicked, kick + settle * period, end, period)
        if len(before) == 0 or len(after) == 0:
            raise IsfError(f"kick at {kick * 1e9:.3f} ns has no edges before or after it")
        earlier = rising[rising < kick]
        if len(earlier) == 0:
            raise IsfError(f"kick at {kick * 1e9:.3f} ns comes before the first edge of {node}")
        shifts.append(-2 * math.pi * (after.mean() - before.mean()) / period)
        phases.append(2 * math.pi * (((kick - earlier[-1]) / period) % 1.0))
    return np.array(phases), np.array(shifts)


def moments(phase, values):
    """Rms and mean over one cycle of a periodic function sampled at the given phases
    (radians, any order), by the trapezoid rule with the cycle closed."""
    phase = np.asarray(phase, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(phase) != len(values) or len(phase) < 4:
        raise IsfError(f"{len(values)} samples at {len(phase)} phases, at least 4 needed")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(values))):
        raise IsfError("phase or value is not finite")
    order = np.argsort(phase % (2 * math.pi))
    x = phase[order] % (2 * math.pi)
    y = values[order]
    if np.any(np.diff(x) <= 0):
        raise IsfError("two samples at the same phase")
    x = np.append(x, x[0] + 2 * math.pi)
    y = np.append(y, y[0])
    step = np.diff(x)
    mean = float(np.sum((y[1:] + y[:-1]) / 2 * step) / (2 * math.pi))
    square = float(np.sum((y[1:] ** 2 + y[:-1] ** 2) / 2 * step) / (2 * math.pi))
    return math.sqrt(square), mean
