"""Common-mode impulse sensitivity of the reference receiver, and the jitter it predicts.

The kicks are boxes of one amplitude whose spans tile one reference period, so the sum of
their responses is the response to a common-mode offset held over the whole period. The
integral of the ISF is then exact in the linear range, whatever the box widths.
"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np



class ReceiverIsfError(ValueError):
    pass


@dataclass(frozen=True)
class Tile:
    """One kick, starting `offset` seconds after the reference's rising crossing."""
    offset: float
    width: float

    @property
    def centre(self):
        return self.offset + self.width / 2


def tiles(period, fine_start, fine_stop, fine_width, coarse_count, grid):
    """Spans covering exactly one period, from fine_stop - period to fine_stop: fine boxes
    over [fine_start, fine_stop) and coarse_count wider ones over the rest, every inner edge
    on the time grid."""
    def snap(value):
        return round(value / grid) * grid

    if not fine_start < fine_stop < fine_start + period:
        raise ReceiverIsfError(f"fine span {fine_start} to {fine_stop} does not fit in a period")
    if coarse_count < 1 or fine_width < grid:
        raise ReceiverIsfError("at least one coarse box and fine boxes of one grid step are needed")
    fine_count = round((fine_stop - fine_start) / fine_width)
    fine_edges = [snap(fine_start + index * fine_width) for index in range(fine_count)] + [snap(fine_stop)]
    # the first edge stays exactly one period before the last, off the grid if need be
    start = fine_stop - period
    coarse_edges = [start] + [snap(start + index * (fine_edges[0] - start) / coarse_count)
                              for index in range(1, coarse_count)]
    edges = coarse_edges + fine_edges
    if np.any(np.diff(edges) < grid / 2):
        raise ReceiverIsfError("two box edges fall on the same grid step")
    return [Tile(a, b - a) for a, b in zip(edges[:-1], edges[1:])]


def kick_points(crossings_at, spans, amplitudes, ramp):
    """PWL (time, value) corners of one box a cycle, each box's area its amplitude x width.
    Ramps of equal length at both ends keep adjacent boxes a partition of the offset."""
    if not len(crossings_at) == len(spans) == len(amplitudes):
        raise ReceiverIsfError(f"{len(spans)} boxes and {len(amplitudes)} amplitudes for {len(crossings_at)} cycles")
    points = [(0.0, 0.0)]
    for crossing, span, amplitude in zip(crossings_at, spans, amplitudes):
        if span.width <= ramp:
            raise ReceiverIsfError(f"box of {span.width * 1e12:.0f} ps is no longer than its ramp")
        start = crossing + span.offset
        if start <= points[-1][0]:
            raise ReceiverIsfError(f"box at {start * 1e9:.3f} ns overlaps the one before it")
        points += [(start, 0.0), (start + ramp, amplitude), (start + span.width, amplitude),
                   (start + span.width + ramp, 0.0)]
    return points


def read_columns(path, names, scale="time"):
    """Columns of an ngspice wrdata table with vector names, the scale first. Rows repeated
    at a breakpoint are dropped; anything else garbled fails."""
    path = Path(path)
    if not path.is_file():
        raise ReceiverIsfError(f"{path}: waveform file is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise ReceiverIsfError(f"{path}: waveform file is empty")
    header = [name.lower() for name in lines[0].split()]
    if not header or header[0] != scale:
        raise ReceiverIsfError(f"{path}: first column is not {scale}")
    missing = [name for name in names if name not in header]
    if missing:
        raise ReceiverIsfError(f"{path}: no column {', '.join(missing)}")
    try:
        rows = [[float(field) for field in line.split()] for line in lines[1:] if line.strip()]
    except ValueError:
        raise ReceiverIsfError(f"{path}: a value is not a number") from None
    if len(rows) < 2 or any(len(row) != len(header) for row in rows):
        raise ReceiverIsfError(f"{path}: fewer than two rows, or rows of the wrong length")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ReceiverIsfError(f"{path}: value is not finite")
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        raise ReceiverIsfError(f"{path}: {scale} goes backwards")
    data = data[np.concatenate([step > 0, [True]])]
    return {name: data[:, header.index(name)] for name in [scale, *names]}


def rising_crossings(time, value, threshold):
    """Rising crossings, each from the cubic through the two points either side of it.

    A straight line between points 20 ps apart misplaces a 150 ps edge by a fraction of a
    picosecond, and by a different amount as the edge slides along the time grid."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - threshold
    found = []
    for index in np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]:
        first = min(max(index - 1, 0), len(time) - 4)
        span = slice(first, first + 4)
        origin, scale = time[index], time[index + 1] - time[index]
        local = (time[span] - origin) / scale
        coefficients = np.polyfit(local, value[span], 3)
        roots = np.roots(coefficients)
        roots = roots[(np.abs(roots.imag) < 1e-9) & (roots.real >= -1e-9) & (roots.real <= 1 + 1e-9)].real
        if len(roots) == 0:
            fraction = value[index] / (value[index] - value[index + 1])
        else:
            fraction = roots[np.argmin(np.abs(roots - 0.5))]
        found.append(origin + fraction * scale)
    return np.array(found)


def cycle_edges(time, value, threshold, period, first_crossing, cycles):
    """The rising crossing of each listed cycle, the one inside [crossing, crossing + period)
    of that cycle's reference crossing. A cycle with no edge or two edges fails."""
    edges = rising_crossings(time, value, threshold)
    found = []
    for cycle in cycles:
        start = first_crossing + cycle * period
        inside = edges[(edges >= start) & (edges < start + period)]
        if len(inside) != 1:
            raise ReceiverIsfError(f"cycle {cycle} has {len(inside)} rising output edges")
        found.append(inside[0])
    return np.array(found)


def isf(raised, lowered, spans, amplitude):
    """Timing error over impulse area for each box, in s/(V s), from the edge errors after a
    kick of +amplitude and of -amplitude. The difference cancels the even-order part and
    whatever the kick's corners do to the time grid, which is the same for both signs."""
    raised = np.asarray(raised, dtype=float)
    lowered = np.asarray(lowered, dtype=float)
    if not len(raised) == len(lowered) == len(spans):
        raise ReceiverIsfError(f"{len(raised)} and {len(lowered)} edge errors for {len(spans)} boxes")
    if amplitude <= 0:
        raise ReceiverIsfError(f"kick amplitude of {amplitude} V")
    if not (np.all(np.isfinite(raised)) and np.all(np.isfinite(lowered))):
        raise ReceiverIsfError("an edge error is not finite")
    return (raised - lowered) / (2 * amplitude * np.array([span.width for span in spans]))


def integral(values, spans):
    """Integral over the period of a function held constant on each box, in s/V."""
    if len(values) != len(spans):
        raise ReceiverIsfError(f"{len(values)} values for {len(spans)} boxes")
    return float(sum(value * span.width for value, span in zip(values, spans)))


def box_means(signal, starts, spans, samples=64):
    """Mean of signal(t) over every box, each box starting at the given time plus its offset.
    Returns an array (edges x boxes)."""
    fraction = (np.arange(samples) + 0.5) / samples
    means = np.empty((len(starts), len(spans)))
    for column, span in enumerate(spans):
        times = np.asarray(starts, dtype=float)[:, None] + span.offset + fraction[None, :] * span.width
        means[:, column] = signal(times).mean(axis=1)
    return means


def predicted_errors(values, spans, signal, crossings_at):
    """Edge timing error that the ISF predicts for a common-mode signal(t) at the source,
    one edge for each reference crossing given."""
    if len(values) != len(spans):
        raise ReceiverIsfError(f"{len(values)} values for {len(spans)} boxes")
    widths = np.array([span.width for span in spans])
    return box_means(signal, crossings_at, spans) @ (np.asarray(values) * widths)


def rms_jitter(edges, period):
    """Rms of the edge times less their mean, against an ideal grid of the given period."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 4:
        raise ReceiverIsfError(f"{len(edges)} edges, at least 4 needed")
    if not np.all(np.isfinite(edges)):
        raise ReceiverIsfError("an edge time is not finite")
    index = np.round((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise ReceiverIsfError("edges are not one period apart")
    error = edges - index * period
    return float(np.sqrt(np.mean((error - error.mean()) ** 2)))


def rms_of(errors):
    errors = np.asarray(errors, dtype=float)
    if len(errors) < 4 or not np.all(np.isfinite(errors)):
        raise ReceiverIsfError("at least 4 finite errors are needed")
    return float(np.sqrt(np.mean((errors - errors.mean()) ** 2)))


def error_pct(predicted, measured):
    """Difference of the prediction from the transient, in percent of the transient."""
    if not (math.isfinite(predicted) and math.isfinite(measured)) or measured <= 0:
        raise ReceiverIsfError(f"transient jitter of {measured} s cannot be compared")
    return 100 * abs(predicted - measured) / measured


def aperture_gain(values, spans, frequency):
    """Squared magnitude at each frequency of the window |ISF|, normalised to unit area,
    over which the edge averages a disturbance at its input."""
    weights = np.abs(np.asarray(values, dtype=float)) * np.array([span.width for span in spans])
    if weights.sum() <= 0:
        raise ReceiverIsfError("the ISF is zero everywhere, so it gives no window")
    weights = weights / weights.sum()
    frequency = np.asarray(frequency, dtype=float)[:, None]
    centres = np.array([span.centre for span in spans])[None, :]
    widths = np.array([span.width for span in spans])[None, :]
    response = (weights[None, :] * np.sinc(frequency * widths) * np.exp(-2j * math.pi * frequency * centres)).sum(axis=1)
    return np.abs(response) ** 2


def tone_peak(rms):
    """Peak of a sine tone of the given rms."""
    if not rms > 0:
        raise ReceiverIsfError(f"tone of {rms} V rms")
    return rms * math.sqrt(2)


def crossing_slew(peak, period):
    """Differential slew at the zero crossing of a sine of `peak` on each side (V/s)."""
    if not (peak > 0 and period > 0):
        raise ReceiverIsfError(f"sine of {peak} V a side and {period} s")
    return 2 * peak * 2 * math.pi / period


def random_jitter(frequency, density, values, spans, slew):
    """Rms edge jitter from an input-referred differential noise density (V^2/Hz, one-sided)
    averaged over the ISF window and divided by the input slew at the crossing (V/s)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise ReceiverIsfError("the noise spectrum needs at least two points and one density each")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ReceiverIsfError("the noise spectrum is not increasing in frequency, or has a bad density")
    if not slew > 0:
        raise ReceiverIsfError(f"input slew of {slew} V/s")
    shaped = density * aperture_gain(values, spans, frequency)
    variance = float(np.sum((shaped[1:] + shaped[:-1]) / 2 * np.diff(frequency)))
    return math.sqrt(variance) / slew
