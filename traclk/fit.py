"""Loop model parameters fitted from block simulations, and the linear loop they give."""

import json
import math

import numpy as np

REFERENCE_HZ = 50e6
TNOM = 27.0
BANDS = 16
FRACTION_FLOOR = 0.2

# control range and comparator taps at 1.8 V, scaled with the supply
VCENTER = 0.875
VLOW = 0.45
VHIGH = 1.30
NARROW = (0.795, 0.955)
DRIFT = (0.55, 1.20)

POLYNOMIAL_COEFFICIENTS = ("k1", "k2", "k3", "k4")
TEMPERATURE_COEFFICIENTS = ("t1", "t1v", "t1vv", "t2", "t2v", "t2vv")
COEFFICIENTS = POLYNOMIAL_COEFFICIENTS + TEMPERATURE_COEFFICIENTS
RING_KEYS = ("fband", "fscale", "vcenter", "vlow", "vhigh", "tnom",
             *(name + suffix for name in COEFFICIENTS for suffix in ("", "_u", "_uu")))
LOOP_KEYS = ("unit_up", "unit_down", "r1", "c1", "c2", "r3", "c3", "reset_delay")


class FitError(ValueError):
    pass


def scale(vdd):
    return vdd / 1.8


# ring

def band_position(ring, band):
    """u of ring_divider.va, the log of the band's frequency over fscale."""
    return math.log(ring["fband"][int(band)] / ring["fscale"])


def coefficient(ring, name, u):
    return ring[name] + ring[name + "_u"] * u + ring[name + "_uu"] * u * u


def fraction(ring, band, vtune):
    """Fractional polynomial in vtune, continued along its end slope outside the fitted range,
    with the soft floor of ring_divider.va."""
    u = band_position(ring, band)
    k1, k2, k3, k4 = (coefficient(ring, name, u) for name in POLYNOMIAL_COEFFICIENTS)
    x = np.asarray(vtune, dtype=float) - ring["vcenter"]
    inside = np.clip(x, ring["vlow"] - ring["vcenter"], ring["vhigh"] - ring["vcenter"])
    poly = 1 + k1 * inside + k2 * inside**2 + k3 * inside**3 + k4 * inside**4
    slope = k1 + 2 * k2 * inside + 3 * k3 * inside**2 + 4 * k4 * inside**3
    value = poly + slope * (x - inside)
    return 0.5 * (value + FRACTION_FLOOR + np.sqrt((value - FRACTION_FLOOR) ** 2 + 1e-8))


def warming(ring, band, vtune, temp):
    u = band_position(ring, band)
    t1, t1v, t1vv, t2, t2v, t2vv = (coefficient(ring, name, u) for name in TEMPERATURE_COEFFICIENTS)
    x = np.asarray(vtune, dtype=float) - ring["vcenter"]
    dt = np.asarray(temp, dtype=float) - ring["tnom"]
    return 1 + (t1 + t1v * x + t1vv * x * x) * dt + (t2 + t2v * x + t2vv * x * x) * dt**2


def ring_frequency(ring, band, vtune, temp, detune=0.0):
    """Ring frequency in Hz, as ring_divider.va computes it at a whole band code."""
    if not 0 <= band < BANDS or int(band) != band:
        raise FitError(f"band {band} is not a code from 0 to {BANDS - 1}")
    return (ring["fband"][int(band)] * fraction(ring, band, vtune) * warming(ring, band, vtune, temp)
            * (1 + detune))


def ring_gain(ring, band, vtune, temp, step=1e-3):
    """Oscillator gain in Hz/V."""
    return float((ring_frequency(ring, band, vtune + step, temp) - ring_frequency(ring, band, vtune - step, temp))
                 / (2 * step))


def lock_vtune(ring, band, ratio, temp, vdd):
    """vtune at which the ring runs at ratio x 50 MHz, clipped to 0 and vdd."""
    target = ratio * REFERENCE_HZ
    low, high = 0.0, vdd
    if ring_frequency(ring, band, low, temp) >= target:
        return low
    if ring_frequency(ring, band, high, temp) <= target:
        return high
    for _ in range(60):
        middle = (low + high) / 2
        if ring_frequency(ring, band, middle, temp) < target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def drift_pct(ring, band, vtune, cold=-40.0, hot=105.0):
    """Change of frequency from cold to hot at a fixed band and vtune, in percent."""
    return float(100 * (ring_frequency(ring, band, vtune, hot) / ring_frequency(ring, band, vtune, cold) - 1))


def fit_ring(points, vdd, tnom=TNOM, reference_band=8):
    """Ring parameters from measured (band, vtune, temp, hz) points.

    Each band run at other temperatures gets its own temperature term, from the ratio of each
    point to the same vtune at tnom, and each band swept in vtune its own vtune polynomial, from
    the sweep at the temperature with the most points. Every coefficient is then fitted as a
    quadratic in the log of the band's frequency, and each band's frequency follows from its
    point at vcenter."""
    data = {}
    for band, vtune, temp, hz in points:
        if not (math.isfinite(hz) and hz > 0):
            raise FitError(f"band {band} at {vtune:.3f} V and {temp:g} C: frequency {hz!r} is not positive")
        data[(int(band), round(float(vtune), 4), float(temp))] = float(hz)
    ring = {"vcenter": round(VCENTER * scale(vdd), 4), "vlow": round(VLOW * scale(vdd), 4),
            "vhigh": round(VHIGH * scale(vdd), 4), "tnom": tnom}
    centre = ring["vcenter"]
    temps = sorted({temp for (_, _, temp) in data})
    if len(temps) < 3 or tnom not in temps:
        raise FitError(f"the temperature term needs points at three temperatures, {tnom:g} C among them; "
                       f"got {temps}")
    sweep_temp = max(temps, key=lambda temp: sum(1 for key in data if key[2] == temp))
    centres = {}
    for band in range(BANDS):
        if (band, centre, sweep_temp) not in data:
            raise FitError(f"no point for band {band} at vcenter and {sweep_temp:g} C")
        centres[band] = data[(band, centre, sweep_temp)]

    # temperature term of each band run away from tnom
    heat = {}
    for (band, vtune, temp), hz in data.items():
        base = data.get((band, vtune, tnom))
        if temp != tnom and base is not None:
            x, dt = vtune - centre, temp - tnom
            heat.setdefault(band, ([], []))
            heat[band][0].append([dt, x * dt, x * x * dt, dt * dt, x * dt * dt, x * x * dt * dt])
            heat[band][1].append(hz / base - 1)
    heated = sorted(band for band, (rows, _) in heat.items() if len(rows) >= 6)
    if reference_band not in heated:
        raise FitError(f"band {reference_band} needs six or more points away from {tnom:g} C, each with a "
                       f"partner at it, for the temperature term; bands with enough: {heated}")
    own = {band: dict(zip(TEMPERATURE_COEFFICIENTS,
                          np.linalg.lstsq(np.array(heat[band][0]), np.array(heat[band][1]), rcond=None)[0]))
           for band in heated}

    # vtune sweeps
    sweeps = {}
    for (band, vtune, temp), hz in data.items():
        if temp == sweep_temp and vtune != centre:
            sweeps.setdefault(band, []).append((vtune, hz))
    swept = sorted(band for band, sweep in sweeps.items() if len(sweep) >= 4)
    if reference_band not in swept or len(swept) < 2:
        raise FitError(f"the vtune sweep needs band {reference_band} and another band with four or more "
                       f"points beside vcenter, got {swept}")

    def against_band(names, bands):
        degree = min(2, len(bands) - 1)
        for name in names:
            fitted = np.polyfit([position[band] for band in bands], [own[band][name] for band in bands], degree)
            fitted = [0.0] * (2 - degree) + list(fitted)
            ring[name + "_uu"], ring[name + "_u"], ring[name] = (float(value) for value in fitted)

    position = {band: math.log(centres[band] / centres[reference_band]) for band in range(BANDS)}
    ring["fband"] = [centres[band] for band in range(BANDS)]
    ring["fscale"] = centres[reference_band]
    for _ in range(4):
        against_band(TEMPERATURE_COEFFICIENTS, heated)
        for band in swept:
            rows, values = [], []
            for vtune, hz in sweeps[band]:
                x = vtune - centre
                rows.append([x, x * x, x * x * x, x * x * x * x])
                values.append(hz / centres[band] * float(warming(ring, band, centre, sweep_temp)
                                                         / warming(ring, band, vtune, sweep_temp)) - 1)
            own.setdefault(band, {}).update(zip(POLYNOMIAL_COEFFICIENTS,
                                                np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]))
        against_band(POLYNOMIAL_COEFFICIENTS, swept)
        ring["fband"] = [centres[band] / float(warming(ring, band, centre, sweep_temp)) for band in range(BANDS)]
        ring["fscale"] = ring["fband"][reference_band]
        position = {band: math.log(ring["fband"][band] / ring["fscale"]) for band in range(BANDS)}

    errors = [abs(ring_frequency(ring, band, vtune, temp) / hz - 1) for (band, vtune, temp), hz in data.items()]
    ring["fit_error_pct"] = 100 * max(errors)
    ring["swept_bands"] = swept
    ring["heated_bands"] = heated
    return ring


# filter

def fit_filter(frequency, into_vctrl, into_zero, into_vtune, low=3e5, high=3e7):
    """R1, C1, C2, R3 and C3 of the filter with its loads, from three ac runs with 1 A into
    vctrl, into the C1 node (zero) and into vtune. Each run gives (v(vctrl), v(zero), v(vtune))
    at every frequency, and the fit uses the frequencies from low to high.

    KCL at the node driven in each run is linear in that node's capacitor and the conductance
    of its resistor: 1 = s C1 v(zero) + (v(zero) - v(vctrl)) / R1 when zero is driven,
    1 = s C3 v(vtune) + (v(vtune) - v(vctrl)) / R3 when vtune is, and then
    1 = s C2 v(vctrl) + (v(vctrl) - v(zero)) / R1 + (v(vctrl) - v(vtune)) / R3 when vctrl is.
    The pump's replica buffer bootstraps part of C2 at low frequencies, so C2 is taken over
    the loop's band alone."""
    frequency = np.asarray(frequency, dtype=float)
    runs = [[np.asarray(value, dtype=complex) for value in run] for run in (into_vctrl, into_zero, into_vtune)]
    if any(len(run) != 3 or any(len(value) != len(frequency) for value in run) for run in runs):
        raise FitError("the filter fit needs all three node voltages in every run at every frequency")
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < 8:
        raise FitError(f"the filter fit needs eight or more frequencies from {low:.3g} to {high:.3g} Hz")
    frequency = frequency[keep]
    runs = [[value[keep] for value in run] for run in runs]
    s = 2j * np.pi * frequency
    ones = np.ones(len(s), dtype=complex)

    def solve(columns, target):
        columns = np.column_stack(columns)
        matrix = np.vstack((columns.real, columns.imag))
        return np.linalg.lstsq(matrix, np.concatenate((target.real, target.imag)), rcond=None)[0]

    vctrl, zero, vtune = runs[1]
    c1, g1 = solve((s * zero, zero - vctrl), ones)
    vctrl, zero, vtune = runs[2]
    c3, g3 = solve((s * vtune, vtune - vctrl), ones)
    vctrl, zero, vtune = runs[0]
    (c2,) = solve((s * vctrl,), ones - g1 * (vctrl - zero) - g3 * (vctrl - vtune))
    values = {"r1": float(1 / g1) if g1 else float("inf"), "c1": float(c1), "c2": float(c2),
              "r3": float(1 / g3) if g3 else float("inf"), "c3": float(c3)}
    for name in ("r1", "c1", "c2", "r3", "c3"):
        if not (math.isfinite(values[name]) and values[name] > 0):
            raise FitError(f"filter fit gives {name} = {values[name]:.4g}, not a positive number")
    values["fit_error_pct"] = float(100 * np.max(np.abs(filter_impedance(values, frequency) / vctrl - 1)))
    return values


def filter_impedance(filter_values, frequency):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r1, c1, c2, r3, c3 = (filter_values[name] for name in ("r1", "c1", "c2", "r3", "c3"))
    return 1 / (s * c2 + 1 / (r1 + 1 / (s * c1)) + 1 / (r3 + 1 / (s * c3)))


def filter_transfer(filter_values, frequency):
    """vtune over the pump current, in ohms."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return filter_impedance(filter_values, frequency) / (1 + s * filter_values["r3"] * filter_values["c3"])


# calibration

def search_band(ring, ratio, temp, vdd):
    """Band that the logic's search settles on, read from where the fitted ring would lock."""
    low, high = (tap * scale(vdd) for tap in NARROW)

    def reading(band):
        vtune = lock_vtune(ring, band, ratio, temp, vdd)
        return 1 if vtune > high else -1 if vtune < low else 0

    return band_search(reading)


def band_search(reading):
    """The logic's band search, where reading(band) is 1 when the loop would lock above the
    narrow window (the band is too slow), -1 below it and 0 inside.

    Binary steps of 4, 2 and 1 from band 8, where a reading above the narrow window selects a
    faster band, and a fifth step to the neighbour in the direction of the fourth reading. A
    reading inside the window ends the search. When neither of the last two bands reads
    inside, the neighbour is kept if both read on the same side, and the fourth band if not."""
    band = 8
    for step in (4, 2, 1):
        direction = reading(band)
        if direction == 0:
            return band
        band += direction * step
    fourth = reading(band)
    neighbour = band + fourth
    if fourth == 0 or not 0 <= neighbour < BANDS:
        return band
    last = reading(neighbour)
    return neighbour if last in (0, fourth) else band


# linear loop

def loop_gain(values, ratio, frequency, delay):
    """Open-loop gain in reference cycles, with the pump current, oscillator gain, filter and
    sampling delay in `values` (icp, kvco, r1, c1, c2, r3, c3)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    forward = values["icp"] * filter_transfer(values, frequency) * values["kvco"] / (ratio * s)
    return forward, forward * np.exp(-s * delay)


def loop_figures(values, ratio, delay=0.5 / REFERENCE_HZ, frequency=None):
    """Unity-gain frequency, phase margin and -3 dB bandwidth of the closed-loop phase transfer."""
    if frequency is None:
        frequency = np.logspace(4, 9, 20001)
    forward, open_loop = loop_gain(values, ratio, frequency, delay)
    closed = np.abs(forward / (1 + open_loop))
    magnitude = np.abs(open_loop)
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossing) == 0:
        raise FitError("the open-loop gain never falls through 1 in the frequency range")
    index = crossing[0]
    ugf = _interpolate_log(frequency, np.log(magnitude), index, 0.0)
    phase = np.unwrap(np.angle(open_loop))
    margin = 180 + np.degrees(np.interp(np.log(ugf), np.log(frequency), phase))
    below = np.nonzero((closed[:-1] >= 2**-0.5) & (closed[1:] < 2**-0.5))[0]
    if len(below) == 0:
        raise FitError("the closed-loop transfer never falls 3 dB in the frequency range")
    bandwidth = _interpolate_log(frequency, np.log(closed), below[0], math.log(2**-0.5))
    return {"ugf_hz": ugf, "pm_deg": float(margin), "bw_hz": bandwidth}


def _interpolate_log(frequency, value, index, level):
    f1, f2 = math.log(frequency[index]), math.log(frequency[index + 1])
    v1, v2 = value[index], value[index + 1]
    return float(math.exp(f1 + (level - v1) * (f2 - f1) / (v2 - v1)))


def worst_figures(results):
    """Least and greatest bandwidth and least phase margin over the ratios of `results`, each
    a dict with bw_hz and pm_deg, with the ratio that sets each."""
    if not results:
        raise FitError("no loop figures to choose from")
    low = min(results, key=lambda ratio: results[ratio]["bw_hz"])
    high = max(results, key=lambda ratio: results[ratio]["bw_hz"])
    margin = min(results, key=lambda ratio: results[ratio]["pm_deg"])
    return {"bw_min_hz": results[low]["bw_hz"], "bw_min_ratio": low,
            "bw_max_hz": results[high]["bw_hz"], "bw_max_ratio": high,
            "pm_min_deg": results[margin]["pm_deg"], "pm_min_ratio": margin}


def pulse_width(time, value, threshold, after=0.0):
    """Width of the first high pulse that rises after `after`, between crossings of threshold."""
    from traclk.measure import crossings

    rising = crossings(time, value, threshold)
    rising = rising[rising > after]
    if len(rising) == 0:
        raise FitError(f"no rising crossing of {threshold} V after {after * 1e9:.3f} ns")
    falling = crossings(time, value, threshold, rising=False)
    falling = falling[falling > rising[0]]
    if len(falling) == 0:
        raise FitError(f"the pulse rising at {rising[0] * 1e9:.3f} ns never falls")
    return float(falling[0] - rising[0])


# checks and storage

def check_fit(fit):
    """Raises FitError for a fit that the model can't use, above all one without a temperature term."""
    for part, keys in (("ring", RING_KEYS), ("loop", LOOP_KEYS)):
        if part not in fit:
            raise FitError(f"the fit has no '{part}' section")
        missing = [key for key in keys if key not in fit[part]]
        if missing:
            raise FitError(f"the fit's {part} section lacks {', '.join(missing)}")
    ring = fit["ring"]
    if len(ring["fband"]) != BANDS:
        raise FitError(f"the fit has {len(ring['fband'])} band frequencies, not {BANDS}")
    numbers = [*ring["fband"], *(ring[key] for key in RING_KEYS if key != "fband"),
               *(fit["loop"][key] for key in LOOP_KEYS), fit.get("vdd", float("nan"))]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in numbers):
        raise FitError("the fit holds a value that is missing or not a finite number")
    if not all(value > 0 for value in ring["fband"]):
        raise FitError("a band frequency is not positive")
    if all(ring[name + suffix] == 0 for name in TEMPERATURE_COEFFICIENTS for suffix in ("", "_u", "_uu")):
        raise FitError("the fit's temperature term is zero, so no temperature data reached it")
    if not all(fit["loop"][key] > 0 for key in LOOP_KEYS):
        raise FitError("a pump or filter value of the fit is not positive")
    return fit


def save(fit, path, command=None):
    record = dict(fit)
    if command:
        record["command"] = command
    check_fit(record)
    with open(path, "w") as handle:
        json.dump(record, handle, indent=2)
        handle.write("\n")


def load(path):
    try:
        with open(path) as handle:
            fit = json.load(handle)
    except (OSError, json.JSONDecodeError) as error:
        raise FitError(f"cannot read the fit {path}: {error}") from None
    return check_fit(fit)
