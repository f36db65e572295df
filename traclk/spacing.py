"""Spacing of the eight clock phases, from their rising edges."""

import numpy as np

from traclk.measure import crossings

PHASES = 8


class SpacingError(ValueError):
    pass


def phase_edges(time, waves, threshold, start=0.0):
    """Rising crossings of each phase after `start`, in phase order (ck0 first)."""
    if len(waves) != PHASES:
        raise SpacingError(f"{len(waves)} phases given, {PHASES} needed")
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise SpacingError("time must be finite and rising")
    edges = []
    for phase, wave in enumerate(waves):
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape:
            raise SpacingError(f"ck{phase} has {wave.size} points where time has {time.size}")
        if not np.all(np.isfinite(wave)):
            raise SpacingError(f"ck{phase} is not finite")
        found = crossings(time, wave, threshold)
        edges.append(found[found >= start])
    return edges


def spacing(edges, cycles=None):
    """Deviation of each adjacent pair of rising edges from a period over eight.

    The period T is the mean ck0 period over the cycles taken (the last `cycles` when given).
    Each cycle starts at a ck0 edge, and phase k must have exactly one edge within half a
    period of k T / 8 after it. Pair k runs from phase k to phase k + 1, and pair 7 from ck7
    to the next ck0 edge, so a phase wired out of order shows as two large deviations.
    Returns (deviations in s, one row a cycle and one column a pair, period in s)."""
    if len(edges) != PHASES:
        raise SpacingError(f"{len(edges)} phases given, {PHASES} needed")
    edges = [np.asarray(phase, dtype=float) for phase in edges]
    for phase, times in enumerate(edges):
        if len(times) == 0:
            raise SpacingError(f"ck{phase} has no rising edge")
        if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
            raise SpacingError(f"ck{phase} edges are not finite and rising")
    first = edges[0]
    if cycles is not None:
        first = first[-(cycles + 1):]
    if len(first) < 2 or (cycles is not None and len(first) < cycles + 1):
        raise SpacingError(f"ck0 has {len(first)} rising edges, too few for {cycles or 1} cycles")
    period = float((first[-1] - first[0]) / (len(first) - 1))

    rows = []
    for start, stop in zip(first[:-1], first[1:]):
        cycle = [start]
        for phase in range(1, PHASES):
            expected = start + phase * period / PHASES
            near = edges[phase][np.abs(edges[phase] - expected) < period / 2]
            if len(near) != 1:
                raise SpacingError(f"cycle from {start * 1e9:.4f} ns holds {len(near)} rising edges of "
                                   f"ck{phase} within half a period of where it belongs")
            cycle.append(near[0])
        rows.append(np.diff(cycle + [stop]))
    return np.array(rows) - period / PHASES, period


def worst(deviations):
    """Largest deviation in size, with its cycle and pair."""
    deviations = np.asarray(deviations, dtype=float)
    if deviations.ndim != 2 or deviations.shape[1] != PHASES or deviations.shape[0] == 0:
        raise SpacingError(f"deviations of shape {deviations.shape}, one column a pair needed")
    cycle, pair = np.unravel_index(np.argmax(np.abs(deviations)), deviations.shape)
    return float(abs(deviations[cycle, pair])), int(cycle), int(pair)
