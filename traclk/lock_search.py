"""Figures and steps of the loop bench's search for the lock voltage."""

import numpy as np

from traclk import measure


def point_figures(edges, ratio, target):
    """Frequency figures of one open-loop point from the ring's rising edges after its settling
    time. Only whole divider cycles count, since the divider's load on the ring changes with its
    state. The period is a line through the edges of the later half, the drift is the change
    of frequency from the earlier half, and the bound is the offset plus twice the standard
    error, all in ppm of `target`."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and increasing")
    cycles = (len(edges) - 1) // ratio
    if cycles < 2:
        raise ValueError(f"{len(edges)} edges hold fewer than two divider cycles of {ratio}")
    whole = edges[:cycles * ratio + 1]
    half = cycles // 2 * ratio
    early, _ = measure.edge_period(whole[:half + 1])
    period, error = measure.edge_period(whole[-half - 1:])
    offset = 1e6 * (1 / period / target - 1)
    uncertainty = 1e6 * error / period
    return {
        "frequency": 1 / period,
        "error_ppm": offset,
        "uncertainty_ppm": uncertainty,
        "drift_ppm": 1e6 * (early / period - 1),
        "bound_ppm": abs(offset) + 2 * uncertainty,
        "first_edge": float(whole[0]),
        "last_edge": float(whole[-1]),
    }


def newton_voltage(points, slope, target, low, high, apart=1e-3):
    """Next trial voltage from the latest point towards the frequency that the ring would reach
    if it drifted on as over its window. The slope is the secant to the latest earlier point at
    least `apart` away when it lies within a factor of four of `slope`, else `slope`."""
    if not points:
        raise ValueError("no point to step from")
    if not slope > 0:
        raise ValueError(f"slope {slope} is not positive")
    point = points[-1]
    local = slope
    distant = [other for other in points[:-1] if abs(other["vctrl"] - point["vctrl"]) > apart]
    if distant:
        other = distant[-1]
        secant = (point["frequency"] - other["frequency"]) / (point["vctrl"] - other["vctrl"])
        if 0.25 * slope < secant < 4 * slope:
            local = secant
    expected = point["frequency"] * (1 + 1e-6 * point["drift_ppm"])
    return min(max(point["vctrl"] + (target - expected) / local, low), high)


def found(point, tolerance):
    """A point holds the lock voltage when its bound and its drift are both within `tolerance`."""
    return bool(point["bound_ppm"] <= 1e6 * tolerance and abs(point["drift_ppm"]) <= 1e6 * tolerance)
