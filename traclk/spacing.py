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


def buffer_delays(node_edges, clock_edges):
    """Mean delay of each phase from a rising edge of its ring node to the next rising edge of
    its clock, over the node edges whose clock edge follows within one node period."""
    if len(node_edges) != PHASES or len(clock_edges) != PHASES:
        raise SpacingError(f"{len(node_edges)} ring nodes and {len(clock_edges)} phases given, {PHASES} needed")
    delays = []
    for phase, (nodes, clocks) in enumerate(zip(node_edges, clock_edges)):
        nodes, clocks = np.asarray(nodes, dtype=float), np.asarray(clocks, dtype=float)
        if len(nodes) < 2 or not np.all(np.isfinite(nodes)) or np.any(np.diff(nodes) <= 0):
            raise SpacingError(f"r{phase} has too few rising edges, or edges out of order")
        period = float(np.median(np.diff(nodes)))
        following = [clocks[clocks > node][0] - node for node in nodes if np.any(clocks > node)]
        following = [delay for delay in following if delay < period]
        if not following:
            raise SpacingError(f"no rising edge of ck{phase} follows one of r{phase} within a period")
        delays.append(np.mean(following))
    return np.array(delays)


def settled_period(periods):
    """Period that a ring settling geometrically tends to, by Aitken's extrapolation over the
    means of three equal blocks of its last periods. Blocks that do not close in with a ratio
    between 0 and 0.8 give the last block's mean, since noise would rule the extrapolation."""
    periods = np.asarray(periods, dtype=float)
    if periods.ndim != 1 or len(periods) < 3:
        raise SpacingError(f"{periods.size} periods given, at least 3 needed")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise SpacingError("periods must be finite and positive")
    size = len(periods) // 3
    first, second, third = periods[len(periods) - 3 * size:].reshape(3, size).mean(axis=1)
    step, last = second - first, third - second
    if step == 0 or not 0 < last / step < 0.8:
        return float(third)
    ratio = last / step
    return float(third + last * ratio / (1 - ratio))


def secant_vtune(points, target):
    """vtune at which the frequency reaches `target`, by a secant on the log of frequency
    through the two (vtune, Hz) points nearest to it, with that secant's slope in 1/V."""
    points = [(float(vtune), float(hz)) for vtune, hz in points]
    if len(points) < 2:
        raise SpacingError(f"{len(points)} points given, 2 needed for a secant")
    if not all(np.isfinite(vtune) and np.isfinite(hz) and hz > 0 for vtune, hz in points):
        raise SpacingError("every point needs a finite vtune and a positive frequency")
    (v1, f1), (v2, f2) = sorted(points, key=lambda point: abs(np.log(point[1] / target)))[:2]
    if v1 == v2 or f1 == f2:
        raise SpacingError(f"{f1 / 1e6:.3f} MHz at {v1:.4f} V and {f2 / 1e6:.3f} MHz at {v2:.4f} V give no secant")
    slope = (np.log(f2) - np.log(f1)) / (v2 - v1)
    if slope <= 0:
        raise SpacingError(f"frequency falls with vtune: {f1 / 1e6:.3f} MHz at {v1:.4f} V and "
                           f"{f2 / 1e6:.3f} MHz at {v2:.4f} V")
    return float(v1 + np.log(target / f1) / slope), float(slope)
