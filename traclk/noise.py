"""Jitter budget of traclk at 800 MHz, 10 kHz to 25 MHz.

ngspice has no periodic noise analysis and its devices are silent in transient, so every
figure here is an estimate: .noise at bias points gives the sources, charge kicks in a
noiseless transient give the ring's impulse sensitivity, and the loop's transfer functions
shape each source.
"""

import argparse
import math
import numbers
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from traclk import isf, kit, ngspice
from traclk.measure import crossings, frequency
from traclk.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("receiver", "pfd", "charge_pump", "loop_filter", "ring_vco", "phase_buffers", "divider",
         "bias", "window_comparator")

BOLTZMANN = 1.380649e-23
REFERENCE_HZ = 50e6
RATIO = 16
TARGET_HZ = RATIO * REFERENCE_HZ
BAND_HZ = (10e3, 25e6)
POINTS_PER_DECADE = 100
CSV_POINTS_PER_DECADE = 20

RING_NODES = [f"r{index}" for index in range(8)]
GATES = ("vbn", "vbp")
# stage 1 drives r5 from r0 and r4, and its other output is r1
KICKED_NODE = "r5"
STAGE_PORTS = {"inp": "r0", "inn": "r4", "outp": "r5", "outn": "r1"}
RAIL_MARGIN = 0.01

KICKS = 24
KICK_SPACING = 2
KICK_STRIDE = 7
KICK_CHARGE = 3e-15
KICK_WIDTH = 6e-12
KICK_EDGE = 2e-12
LINEARITY_KICKS = 4
LINEARITY_LIMIT = 0.1
LEAD_IN = 5e-9
ISF_STEP = 12.5e-12

SEARCH_STEP = 20e-12
SEARCH_TIME = 15e-9
SETTLED = 3e-9
GATE_STEP = 0.02
GATE_CURRENT = 4e-6
SEARCH_TOLERANCE = 1e-3

FLICKER_HZ = (1e4, 1e6)
WHITE_HZ = 1e8
NARROW = 1e-3

RECEIVER_SWING = 0.4
REFERENCE_COMMON_MODE = 0.9

PFD_STEP = 10e-12


class NoiseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Loop:
    """Loop parameters at the output: pump current in A, oscillator gain in Hz/V, filter
    values in ohm and F, the divide ratio and the sampling delay in s."""
    pump_current: float
    kvco: float
    r1: float
    c1: float
    c2: float
    r3: float
    c3: float
    ratio: int = RATIO
    delay: float = 0.5 / REFERENCE_HZ
    reference_hz: float = REFERENCE_HZ

    def __post_init__(self):
        for name in ("pump_current", "kvco", "r1", "c1", "c2", "r3", "c3", "reference_hz"):
            value = getattr(self, name)
            if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
                raise NoiseError(f"loop parameter {name} is {value!r}, not a positive number")
        if not isinstance(self.ratio, numbers.Integral) or self.ratio < 1:
            raise NoiseError(f"loop parameter ratio is {self.ratio!r}, not a positive integer")
        if not math.isfinite(self.delay) or self.delay < 0:
            raise NoiseError(f"loop parameter delay is {self.delay!r}")

    @property
    def carrier_hz(self):
        return self.ratio * self.reference_hz


# loop transfer functions

def _parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def filter_impedance(loop, f):
    """vctrl over the pump current."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return _parallel(1 / (s * loop.c2), loop.r1 + 1 / (s * loop.c1), loop.r3 + 1 / (s * loop.c3))


def tune_transfer(loop, f):
    """vtune over vctrl, the R3 C3 section."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return 1 / (1 + s * loop.r3 * loop.c3)


def open_loop(loop, f):
    """Loop gain at the divided phase, with the sampling delay."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    vtune = filter_impedance(loop, f) * tune_transfer(loop, f)
    return loop.pump_current * vtune * loop.kvco / (loop.ratio * s) * np.exp(-s * loop.delay)


def r1_transfer(loop, f):
    """vtune over a voltage source in series with R1, pump open."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    rest = _parallel(1 / (s * loop.c2), loop.r3 + 1 / (s * loop.c3))
    return rest / (rest + loop.r1 + 1 / (s * loop.c1)) * tune_transfer(loop, f)


def r3_transfer(loop, f):
    """vtune over a voltage source in series with R3, pump open."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    rest = _parallel(1 / (s * loop.c2), loop.r1 + 1 / (s * loop.c1))
    capacitor = 1 / (s * loop.c3)
    return capacitor / (rest + loop.r3 + capacitor)


def output_transfers(loop, f):
    """Squared magnitude from each kind of source to the output phase: 'oscillator' for
    phase noise of the free-running ring, 'reference' for phase at the reference input,
    'vtune' in rad/V for a voltage on vtune, 'pump' in rad/A, 'r1' and 'r3' in rad/V."""
    f = np.asarray(f, dtype=float)
    gain = open_loop(loop, f)
    error = 1 / (1 + gain)
    integrator = loop.kvco / (1j * f)
    vtune = filter_impedance(loop, f) * tune_transfer(loop, f)
    return {
        "oscillator": np.abs(error) ** 2,
        "reference": np.abs(loop.ratio * gain * error) ** 2,
        "vtune": np.abs(integrator * error) ** 2,
        "pump": np.abs(vtune * integrator * error) ** 2,
        "r1": np.abs(r1_transfer(loop, f) * integrator * error) ** 2,
        "r3": np.abs(r3_transfer(loop, f) * integrator * error) ** 2,
    }


# phase noise to jitter

def frequency_grid(low=BAND_HZ[0], high=BAND_HZ[1], per_decade=POINTS_PER_DECADE):
    decades = math.log10(high / low)
    return np.logspace(math.log10(low), math.log10(high), int(round(decades * per_decade)) + 1)


def jitter_ps(f, phase_noise_dbc, carrier_hz):
    """Rms jitter in ps from single-sideband phase noise in dBc/Hz, integrated over f."""
    f = np.asarray(f, dtype=float)
    level = np.asarray(phase_noise_dbc, dtype=float)
    if f.ndim != 1 or len(f) < 2 or f.shape != level.shape:
        raise NoiseError("phase noise needs matching frequency and level arrays of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(level))) or np.any(np.diff(f) <= 0):
        raise NoiseError("phase noise has a value that is not finite, or frequencies that do not rise")
    if not math.isfinite(carrier_hz) or carrier_hz <= 0:
        raise NoiseError(f"carrier of {carrier_hz} Hz")
    density = 2 * 10 ** (level / 10)
    variance = float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(f)))
    return math.sqrt(variance) / (2 * math.pi * carrier_hz) * 1e12


def to_dbc(phase_density):
    """Single-sideband phase noise in dBc/Hz from a one-sided phase density in rad^2/Hz."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density, dtype=float) / 2, 1e-300))


def ring_phase_density(f, sensitivity, white, flicker, flicker_hz, exponent, nodes=len(RING_NODES)):
    """Free-running phase density (rad^2/Hz, one-sided) of a ring from the impulse
    sensitivity of one node and the noise on it, by Hajimiri's formulas.

    `sensitivity` is the phase shift over the kick charge (rad/C) at each sample phase,
    `white` the node's white current density (A^2/Hz) there, and `flicker` maps each
    device to its flicker density at `flicker_hz` there. Devices are independent, so each
    one's flicker is weighted by the mean of sensitivity times its own noise amplitude,
    and the nodes add in power."""
    g = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    if g.ndim != 1 or len(g) < 4 or white.shape != g.shape:
        raise NoiseError("ring noise needs the sensitivity and the white density at the same samples")
    if np.any(white < 0) or not np.all(np.isfinite(white)) or not np.all(np.isfinite(g)):
        raise NoiseError("a white density is negative or not finite")
    white_term = float(np.mean(g ** 2 * white))
    flicker_term = 0.0
    for device, density in flicker.items():
        density = np.asarray(density, dtype=float)
        if density.shape != g.shape or np.any(density < 0) or not np.all(np.isfinite(density)):
            raise NoiseError(f"flicker density of {device} is negative, not finite or of the wrong length")
        flicker_term += float(np.mean(g * np.sqrt(density))) ** 2
    f = np.asarray(f, dtype=float)
    current = white_term + flicker_term * (flicker_hz / f) ** exponent
    return nodes * current / (2 * math.pi * f) ** 2


def folded_density(f, spectrum_f, spectrum, sample_hz):
    """One-sided density of a noise sampled at sample_hz, for f below sample_hz / 2: every
    band of the spectrum folds down. The spectrum is taken as zero above its last point."""
    spectrum_f = np.asarray(spectrum_f, dtype=float)
    spectrum = np.asarray(spectrum, dtype=float)
    if len(spectrum_f) < 2 or spectrum_f.shape != spectrum.shape or np.any(np.diff(spectrum_f) <= 0):
        raise NoiseError("a noise spectrum needs rising frequencies and one value at each")
    if np.any(spectrum <= 0) or not np.all(np.isfinite(spectrum)):
        raise NoiseError("a noise spectrum has a value that is not positive and finite")
    log_f, log_s = np.log(spectrum_f), np.log(spectrum)

    def density(x):
        x = np.asarray(x, dtype=float)
        inside = (x >= spectrum_f[0]) & (x <= spectrum_f[-1])
        value = np.zeros_like(x)
        value[inside] = np.exp(np.interp(np.log(x[inside]), log_f, log_s))
        value[x < spectrum_f[0]] = spectrum[0]
        return value

    f = np.asarray(f, dtype=float)
    total = density(f)
    for k in range(1, int(spectrum_f[-1] / sample_hz) + 2):
        total = total + density(k * sample_hz - f) + density(k * sample_hz + f)
    return total


# environment and ngspice

@dataclass(frozen=True)
class Environment:
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temperature: float


def environment(variables=None):
    """The corner as signoff gives it to a command bench."""
    variables = os.environ if variables is None else variables
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
               if not variables.get(name)]
    if missing:
        raise NoiseError(f"{', '.join(missing)} not set; run under signoff or with the options of traclk.noise")
    header = Path(variables["SIGNOFF_HEADER"])
    netlist = Path(variables["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise NoiseError(f"{path} is missing")
    try:
        vdd = float(variables["SIGNOFF_VDD"])
    except ValueError:
        raise NoiseError(f"SIGNOFF_VDD is '{variables['SIGNOFF_VDD']}', not a number") from None
    if not 1.0 < vdd < 2.5:
        raise NoiseError(f"SIGNOFF_VDD of {vdd} V is outside the kit's core range")
    folder = Path(variables["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    return Environment(header, netlist, folder, vdd, header_temperature(header, variables))


def header_temperature(header, variables):
    """The corner's temperature in C, from the header's .temp line or SIGNOFF_TEMP."""
    found = re.findall(r"^\s*\.temp\s+([-+0-9.eE]+)\s*$", Path(header).read_text(), re.M | re.I)
    text = found[-1] if found else variables.get("SIGNOFF_TEMP")
    if text is None:
        raise NoiseError(f"{header} has no .temp line and SIGNOFF_TEMP is not set")
    try:
        return float(text)
    except ValueError:
        raise NoiseError(f"temperature '{text}' is not a number") from None


# ngspice only warns about some of these and runs on from a state the deck never asked for
FAULTS = re.compile(r"^\s*(?:error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"(?:ic|nodeset) on non-existent node|no such vector|not available",
                    re.IGNORECASE)


@dataclass
class Runner:
    env: Environment
    cpu: float = 0.0
    seconds: dict = field(default_factory=dict)
    frequencies: dict = field(default_factory=dict)

    @property
    def folder(self):
        return self.env.folder / "noise"

    def write(self, name, title, lines, control, sparse=False):
        self.folder.mkdir(exist_ok=True)
        deck = self.folder / f"{name}.sp"
        # klu solves the transients, and sparse the .noise and .ac decks, since klu breaks .noise
        options = ".options method=trap " + ("sparse" if sparse else "klu")
        deck.write_text("\n".join([
            title,
            f".include {self.env.header}",
            f".include {self.env.netlist}",
            *lines,
            options,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            "set numdgt=12",
            *control,
            ".endc",
            ".end",
            "",
        ]))
        return deck

    def run(self, deck, timeout=1800):
        # the child's own CPU time, since the model bench's ramps run beside the budget
        log, errors = deck.with_suffix(".log"), deck.with_suffix(".stderr")
        with log.open("w") as handle, errors.open("w") as error_handle:
            try:
                returncode, seconds = ngspice.run(deck, handle, error_handle, timeout)
            except FileNotFoundError:
                raise NoiseError("ngspice is not installed") from None
        if returncode < 0:
            raise NoiseError(f"{deck.name}: ngspice ran past {timeout} s or was stopped ({returncode})")
        self.cpu += seconds
        group = deck.stem.split("_")[0]
        self.seconds[group] = self.seconds.get(group, 0.0) + seconds
        output = log.read_text(errors="replace") + errors.read_text(errors="replace")
        errors.unlink()
        log.write_text(output)
        fatal = [line.strip() for line in output.splitlines() if FAULTS.search(line)]
        if returncode != 0 or fatal:
            raise NoiseError(f"{deck.name}: ngspice failed ({returncode}): {' | '.join(fatal[:3])}; "
                             f"see {deck.with_suffix('.log')}")
        return output

    def wave(self, path):
        try:
            return read_wrdata(path)
        except WaveformError as error:
            raise NoiseError(str(error)) from None


def band_bits(band):
    if not isinstance(band, numbers.Integral) or not 0 <= band <= 15:
        raise NoiseError(f"band {band!r} is not a code from 0 to 15")
    return [(int(band) >> bit) & 1 for bit in (3, 2, 1, 0)]


def oscillator_lines(vdd, band, vtune):
    """Ring, buffers and bias with the loads of the loop, started with one edge in flight."""
    lines = [
        kit.inverter(NoiseError),
        f"vdd vdd 0 {vdd}",
        f"vbias_en bias_en 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vtune vtune 0 {vtune:.6f}",
        *[f"vband{3 - index} band{3 - index} 0 {bit * vdd}" for index, bit in enumerate(band_bits(band))],
        "xbias bias_en ibias_pump ibias_ring vdd 0 bias",
        "rpump ibias_pump 0 10k",
        "xring vtune band3 band2 band1 band0 ibias_ring en r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring_vco",
        "xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 phase_buffers",
        "xdivin ck0 0 0 vdd vdd divin sky130_fd_sc_hd__inv_1",
    ]
    for phase in range(8):
        lines.append(f"cload{phase} ck{phase} 0 50f")
        lines.append(f"xload{phase} ck{phase} 0 0 vdd vdd mux{phase} sky130_fd_sc_hd__inv_1")
    return lines


def start_in_flight(vdd):
    levels = {"r0": vdd, "r5": 0, "r2": vdd, "r7": 0, "r4": 0, "r1": vdd, "r6": 0, "r3": vdd}
    return ".ic " + " ".join(f"v({node})={level}" for node, level in levels.items())


# operating point of the ring near 800 MHz

def ring_runs(runner, band, cases, tag):
    """Frequency of the ring and the mean of its two starving gate voltages for each case of
    vtune and the currents drawn from the gates, all in one ngspice process."""
    env = runner.env
    lines = [*oscillator_lines(env.vdd, band, cases[0][0]), start_in_flight(env.vdd),
             *(f"ipull{gate} xring.{gate} 0 dc 0" for gate in GATES)]
    control, files = [], []
    for index, (vtune, pulls) in enumerate(cases):
        data = runner.folder / f"ring_{tag}_{index}.txt"
        files.append(data)
        control += [f"alter vtune dc={vtune:.6f}",
                    *(f"alter ipull{gate} dc={pulls.get(gate, 0.0):g}" for gate in GATES),
                    f"tran {SEARCH_STEP} {SEARCH_TIME} 0 {SEARCH_STEP}",
                    f"wrdata {data} v(r5) v(xring.vbn) v(xring.vbp)", "destroy all"]
    runner.run(runner.write(f"ring_{tag}", "ring frequency", lines, control))
    found = []
    for (vtune, _), data in zip(cases, files):
        wave = runner.wave(data)
        late = wave["time"] > SETTLED
        try:
            hz = frequency(wave["time"][late], wave["v(r5)"][late], env.vdd / 2, skip=1)
        except ValueError as error:
            raise NoiseError(f"band {band} at vtune {vtune:.3f} V: {error}") from None
        found.append((hz, float(np.mean(wave["v(xring.vbn)"][late])), float(np.mean(wave["v(xring.vbp)"][late]))))
    return found


def ring_run(runner, band, vtune, tag):
    """ring_runs for one vtune with the gates left alone."""
    return ring_runs(runner, band, [(vtune, {})], tag)[0]


def ring_frequency(runner, band, vtune, tag):
    key = (band, round(vtune, 6))
    if key not in runner.frequencies:
        runner.frequencies[key] = ring_run(runner, band, vtune, tag)
    return runner.frequencies[key][0]


def gate_weights(runner, band, vtune):
    """Shares of the two starving gates, vbn and vbp, in the ring's response to vtune. A
    step of vtune moves both, and a current drawn from each gate in turn gives the ring's
    gain from each, whichever gate the bias derives from the other."""
    cases = [(vtune + GATE_STEP, {}), *((vtune, {gate: GATE_CURRENT}) for gate in GATES)]
    base = runner.frequencies.get((band, round(vtune, 6)))
    if base is None:
        base, *found = ring_runs(runner, band, [(vtune, {}), *cases], "gates")
    else:
        found = ring_runs(runner, band, cases, "gates")
    tuned, *pulls = found
    return gate_shares(base, tuned, pulls)


def gate_shares(base, tuned, pulls):
    """vbn and vbp shares of a vtune step from runs of (Hz, vbn, vbp): the unperturbed
    ring, the vtune step, and one pull on each gate. The two pulls give the ring's gain
    from each gate by a 2 x 2 solve."""
    moves = np.array([[pull[1] - base[1], pull[2] - base[2]] for pull in pulls])
    shifts = np.array([pull[0] - base[0] for pull in pulls])
    if abs(np.linalg.det(moves)) < 1e-6 * np.max(np.abs(moves)) ** 2:
        raise NoiseError("the two gate pulls move vbn and vbp alike, so their gains cannot be told apart")
    gain_n, gain_p = np.linalg.solve(moves, shifts)
    step = tuned[0] - base[0]
    if step <= 0:
        raise NoiseError(f"a vtune step up moves the ring by {step / 1e6:.3f} MHz")
    shares = (gain_n * (tuned[1] - base[1]) / step, gain_p * (tuned[2] - base[2]) / step)
    if not all(0 < share < 1 for share in shares) or abs(sum(shares) - 1) > 0.1:
        raise NoiseError(f"vbn and vbp carry {shares[0]:.2f} and {shares[1]:.2f} of the ring's response to vtune, "
                         "not two shares of it")
    total = sum(shares)
    return shares[0] / total, shares[1] / total


def operating_point(runner, band=None, vtune=None):
    """The band nearest 800 MHz at mid vtune, searched as calibration does, and the vtune
    at which that band runs at 800 MHz. Returns band, vtune and the measured Hz."""
    vmid = 0.875 * runner.env.vdd / 1.8
    if band is None:
        band = 8
        for step in (4, 2, 1):
            below = ring_frequency(runner, band, vmid, f"band{band}") < TARGET_HZ
            band += step if below else -step
        found = ring_frequency(runner, band, vmid, f"band{band}")
        other = band + 1 if found < TARGET_HZ else band - 1
        if 0 <= other <= 15:
            if abs(ring_frequency(runner, other, vmid, f"band{other}") - TARGET_HZ) < abs(found - TARGET_HZ):
                band = other
    if vtune is not None:
        return band, vtune, ring_frequency(runner, band, vtune, "lock")
    points = [(vmid, ring_frequency(runner, band, vmid, "vtune0"))]
    guess = vmid + (TARGET_HZ - points[0][1]) / (0.47 * points[0][1])
    for attempt in range(1, 5):
        guess = min(max(guess, 0.0), runner.env.vdd)
        points.append((guess, ring_frequency(runner, band, guess, f"vtune{attempt}")))
        if abs(points[-1][1] / TARGET_HZ - 1) < SEARCH_TOLERANCE:
            return band, guess, points[-1][1]
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if f1 == f2:
            break
        guess = v2 + (TARGET_HZ - f2) * (v2 - v1) / (f2 - f1)
    raise NoiseError(f"band {band} does not reach {TARGET_HZ / 1e6:.0f} MHz within "
                     f"{SEARCH_TOLERANCE:.1%}: {', '.join(f'{f / 1e6:.2f} MHz at {v:.3f} V' for v, f in points)}")


# impulse sensitivity of the ring

@dataclass
class RingSensitivity:
    phase: np.ndarray
    shift: np.ndarray
    sensitivity: np.ndarray
    linearity: float
    swing: float
    samples: dict
    vbn: float
    vbp: float
    capacitance: float = 0.0


def kick_schedule(period):
    return isf.kick_times(LEAD_IN, period, KICKS, KICK_SPACING, KICK_STRIDE)


def kick_source(kicks):
    points = ["0 0"]
    for kick in kicks:
        start = kick - KICK_WIDTH / 2
        points.append(f"{start - KICK_EDGE:.6e} 0 {start:.6e} 1 {start + KICK_WIDTH:.6e} 1 "
                      f"{start + KICK_WIDTH + KICK_EDGE:.6e} 0")
    return "vshape shape 0 pwl(" + " ".join(points) + ")"


def ring_sensitivity(runner, band, vtune, hz):
    """Charge kicks into r5 against an unkicked run, and a shorter run at twice the charge
    to show that the shift is linear in the charge."""
    env = runner.env
    period = 1 / hz
    kicks = kick_schedule(period)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    short = kicks[LINEARITY_KICKS] - 0.05 * period
    # the kick source is in every run, so every run has the same breakpoints
    amplitude = KICK_CHARGE / (KICK_WIDTH + KICK_EDGE)
    nodes = " ".join(f"v({node})" for node in RING_NODES)
    vectors = f"{nodes} v(xring.vbn) v(xring.vbp)"
    files = {name: runner.folder / f"isf_{name}.txt" for name in ("reference", "kicked", "doubled")}
    control = []
    for name, scale, end in (("reference", 0, stop), ("kicked", 1, stop), ("doubled", 2, short)):
        control += [f"alter vscale dc={scale}", f"tran {ISF_STEP} {end:.6e} 0 {ISF_STEP}",
                    f"wrdata {files[name]} {vectors}", "destroy all"]
    lines = [
        *oscillator_lines(env.vdd, band, vtune),
        kick_source(kicks),
        "vscale scale 0 0",
        f"bkick 0 {KICKED_NODE} i=v(scale)*v(shape)*{amplitude:.6e}",
        start_in_flight(env.vdd),
        f".save {vectors}",
    ]
    runner.run(runner.write("isf", "ring impulse sensitivity from charge kicks", lines, control))

    waves = {name: runner.wave(path) for name, path in files.items()}
    edges = {}
    for name, wave in waves.items():
        try:
            edges[name] = isf.edge_series(wave["time"], {node: wave[f"v({node})"] for node in RING_NODES},
                                          env.vdd / 2)
        except (isf.IsfError, KeyError) as error:
            raise NoiseError(f"isf {name} run: {error}") from None

    reference_rising = edges["reference"][(KICKED_NODE, True)]
    span = reference_rising[(reference_rising > kicks[0]) & (reference_rising < stop)]
    measured = (span[-1] - span[0]) / (len(span) - 1)
    try:
        phase, shift = isf.phase_shifts(edges["reference"], edges["kicked"], kicks, measured, KICKED_NODE)
        _, doubled = isf.phase_shifts(edges["reference"], edges["doubled"], kicks[:LINEARITY_KICKS], measured,
                                      KICKED_NODE, stop=short)
    except isf.IsfError as error:
        raise NoiseError(f"isf: {error}") from None
    single = shift[:LINEARITY_KICKS]
    linearity = float(np.sum(doubled * single) / np.sum(single ** 2)) / 2 - 1

    # one settled cycle of the unkicked run gives the bias points of the noise decks
    reference = waves["reference"]
    start, end = reference_rising[-2], reference_rising[-1]
    times = start + (phase / (2 * math.pi)) * (end - start)
    samples = {node: np.interp(times, reference["time"], reference[f"v({node})"]) for node in RING_NODES}
    cycle = (reference["time"] >= start) & (reference["time"] <= end)
    swing = float(np.ptp(reference[f"v({KICKED_NODE})"][cycle]))
    return RingSensitivity(
        phase=phase, shift=shift, sensitivity=shift / KICK_CHARGE, linearity=linearity,
        swing=swing, samples=samples, vbn=float(np.mean(reference["v(xring.vbn)"][cycle])),
        vbp=float(np.mean(reference["v(xring.vbp)"][cycle])))


# .noise decks

# a resistor's entries join with '_' (onoise_total_r.xr1.rbody_thermal), a transistor's with '.'
GENERATOR = re.compile(r"^([io])noise_total(?:([._])(\S+))?\s*=\s*(\S+)$")
RESISTOR_PART = re.compile(r"^(.+)_(thermal|1overf)$")


def parse_totals(text):
    """The noise2 summary that `print all` gives: {'onoise': {device: {part: rms}}, ...},
    where a device's own entry has part '' and its flicker part is '1overf'."""
    entries = {"onoise": {}, "inoise": {}}
    for line in text.splitlines():
        match = GENERATOR.match(line.strip())
        if not match:
            continue
        kind, joint, name, value = match.groups()
        part = RESISTOR_PART.match(name) if joint == "_" else None
        if part:
            name = f"{part.group(1)}.{part.group(2)}"
        try:
            number = float(value)
        except ValueError:
            raise NoiseError(f"noise summary line '{line.strip()}' has no number") from None
        if not math.isfinite(number) or number < 0:
            raise NoiseError(f"noise summary line '{line.strip()}' is negative or not finite; a fully-on "
                             "nfet_g5v0d10v5 gives negative noise")
        entries[f"{kind}noise"][name or ""] = number
    result = {}
    for kind, named in entries.items():
        devices = {}
        for name, number in named.items():
            head, _, tail = name.rpartition(".")
            if head and head in named:
                devices.setdefault(head, {})[tail] = number
            elif name:
                devices.setdefault(name, {})[""] = number
        if "" not in named and named:
            raise NoiseError(f"noise summary has no {kind}_total")
        result[kind] = {"total": named.get(""), "devices": devices}
    return result


def densities(totals, width, kind="onoise"):
    """Per device white and flicker densities (unit^2/Hz) from narrow-band totals."""
    summary = totals[kind]
    if summary["total"] is None:
        raise NoiseError(f"no {kind} in the noise summary")
    white, flicker = {}, {}
    power = 0.0
    for device, parts in summary["devices"].items():
        if "" not in parts:
            raise NoiseError(f"device {device} has noise parts but no total")
        whole = parts[""] ** 2
        power += whole
        flick = parts.get("1overf", 0.0) ** 2
        white[device] = max(whole - flick, 0.0) / width
        flicker[device] = flick / width
    if summary["devices"] and abs(power - summary["total"] ** 2) > 0.02 * summary["total"] ** 2:
        raise NoiseError(f"device noise does not add up to the {kind} total")
    return white, flicker


def noise_cases(runner, name, title, lines, output, source, cases, frequencies):
    """Runs narrow-band .noise at every frequency for every case (a list of alter lines)
    and returns [case][frequency] -> parsed totals."""
    control = []
    for index, alters in enumerate(cases):
        control += alters
        for f in frequencies:
            control += [f"noise {output} {source} lin 2 {f:.6e} {f * (1 + NARROW):.6e} 1",
                        f"echo @@case {index} {f:.6e}", "print all", "echo @@end", "destroy all"]
    text = runner.run(runner.write(name, title, lines, control, sparse=True))
    blocks = re.findall(r"@@case (\d+) (\S+)\n(.*?)@@end", text, re.S)
    result = [dict() for _ in cases]
    for index, f, body in blocks:
        result[int(index)][float(f)] = parse_totals(body)
    for index, found in enumerate(result):
        if len(found) != len(frequencies):
            raise NoiseError(f"{name}: case {index} has {len(found)} of {len(frequencies)} noise summaries")
    return result


def nearest(found, f):
    key = min(found, key=lambda value: abs(value / f - 1))
    if abs(key / f - 1) > 1e-4:
        raise NoiseError(f"no noise summary at {f:.4g} Hz")
    return found[key]


def flicker_exponent(low, high):
    """Slope of a flicker density between FLICKER_HZ[0] and FLICKER_HZ[1]."""
    if low <= 0 or high <= 0:
        raise NoiseError("flicker density is zero, so its slope is unknown")
    exponent = math.log(low / high) / math.log(FLICKER_HZ[1] / FLICKER_HZ[0])
    if not 0.5 <= exponent <= 1.5:
        raise NoiseError(f"flicker density falls as f to the power {exponent:.2f}, not near 1")
    return exponent


def stage_instance(netlist):
    """One ring_stage as stage 1 is wired, its ports read from the netlist. A port the deck
    does not know gets a node of its own, which suits an output such as a detector's."""
    text = Path(netlist).read_text().replace("\n+", " ")
    match = re.search(r"^\.subckt\s+ring_stage\s+(.*)$", text, re.M | re.I)
    if not match:
        raise NoiseError(f"{netlist} has no ring_stage")
    known = {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn", "vbp": "vbp", "vbn": "vbn",
             "force": "vdd", "forceb": "0", "arm": "vdd", "vdd": "vdd", "vss": "0"}
    ports = [port for port in match.group(1).split() if "=" not in port]
    missing = sorted(set(known) - set(ports))
    if missing:
        raise NoiseError(f"ring_stage has no port {', '.join(missing)}")
    return "xstage " + " ".join(known.get(port, f"extra_{port}") for port in ports) + " ring_stage"


def stage_noise(runner, ring):
    """Current noise into r5 from its own stage at each sample of the cycle, with the
    stage's gate biases held noiseless; their noise is the bias source's. The band bank's
    switches gave under 0.1 % of this noise and are left out."""
    env = runner.env
    ports = STAGE_PORTS

    # ring nodes overshoot the rails by up to 20 mV, and with a gate held above the rail and a
    # drain near ground BSIM4 gives the channel noise as nan (ff, -40 C), so the held levels
    # stay 10 mV inside the rails
    def level(port, index):
        return min(max(ring.samples[ports[port]][index], RAIL_MARGIN), env.vdd - RAIL_MARGIN)

    lines = [
        f"vdd vdd 0 {env.vdd}",
        f"vbp vbp 0 {ring.vbp:.6f}",
        f"vbn vbn 0 {ring.vbn:.6f}",
        f"vinp inp 0 dc {level('inp', 0):.6f} ac 1",
        f"vinn inn 0 {level('inn', 0):.6f}",
        f"vholdp outp 0 {level('outp', 0):.6f}",
        f"vholdn outn 0 {level('outn', 0):.6f}",
        "hsense sense 0 vholdp 1",
        stage_instance(env.netlist),
    ]
    cases = []
    for index in range(len(ring.phase)):
        cases.append([f"alter v{source} dc={level(port, index):.6f}"
                      for source, port in (("inp", "inp"), ("inn", "inn"), ("holdp", "outp"), ("holdn", "outn"))])
    frequencies = (*FLICKER_HZ, WHITE_HZ)
    found = noise_cases(runner, "stage_noise", "ring stage current noise over a cycle", lines, "v(sense)",
                        "vinp", cases, frequencies)
    white = np.zeros(len(cases))
    flicker = {}
    low = high = 0.0
    for index, case in enumerate(found):
        w, _ = densities(nearest(case, WHITE_HZ), NARROW * WHITE_HZ)
        white[index] = sum(w.values())
        _, f_low = densities(nearest(case, FLICKER_HZ[0]), NARROW * FLICKER_HZ[0])
        _, f_high = densities(nearest(case, FLICKER_HZ[1]), NARROW * FLICKER_HZ[1])
        for device, value in f_low.items():
            flicker.setdefault(device, np.zeros(len(cases)))[index] = value
        low += sum(f_low.values())
        high += sum(f_high.values())
    return white, flicker, flicker_exponent(low, high)


def gate_referred(at_vbn, at_vbp, weights):
    """vtune-referred density of devices whose noise reaches the two starving gates, given
    per device as vtune-referred densities at each gate. A device moves both gates at
    once, so its two shares add in amplitude, and the devices add in power."""
    share_n, share_p = weights
    total = 0.0
    for device in set(at_vbn) | set(at_vbp):
        total += (share_n * math.sqrt(at_vbn.get(device, 0.0)) + share_p * math.sqrt(at_vbp.get(device, 0.0))) ** 2
    return total


def held_oscillator(runner, band, vtune, ring, hz, weights):
    """The whole oscillator with every ring node held at its samples: the node capacitance
    of r5 by .ac at each sample, and the noise of the V-to-I and bias, referred to vtune,
    at the first sample. `weights` are the shares of vbn and vbp in the ring's gain."""
    env = runner.env
    lines = [line for line in oscillator_lines(env.vdd, band, vtune) if not line.startswith("vtune ")]
    lines.append(f"vtune vtune 0 dc {vtune:.6f} ac 0")
    for node in RING_NODES:
        level = ring.samples[node][0]
        lines.append(f"vhold{node} {node} 0 dc {level:.6f}" + (" ac 1" if node == KICKED_NODE else ""))
    control = []
    for index in range(len(ring.phase)):
        control += [f"alter vhold{node} dc={ring.samples[node][index]:.6f}" for node in RING_NODES]
        control += [f"ac lin 1 {hz:.6e} {hz:.6e}", f"print imag(i(vhold{KICKED_NODE}))", "destroy all"]
    text = runner.run(runner.write("held_ac", "ring node capacitance", lines, control, sparse=True))
    values = re.findall(r"imag\(i\(vhold\w+\)\)\s*=\s*(\S+)", text)
    if len(values) != len(ring.phase):
        raise NoiseError(f"held_ac: {len(values)} of {len(ring.phase)} node admittances")
    capacitance = float(np.mean(np.abs([float(value) for value in values]))) / (2 * math.pi * hz)

    cases = [[f"alter vhold{node} dc={ring.samples[node][0]:.6f}" for node in RING_NODES]]
    frequencies = FLICKER_HZ
    parts = {}
    for gate in ("vbn", "vbp"):
        parts[gate] = noise_cases(runner, f"bias_noise_{gate}", f"ring bias noise at {gate}", lines,
                                  f"v(xring.{gate})", "vtune", cases, frequencies)[0]

    def referred(f, flicker):
        white_n, flicker_n = densities(nearest(parts["vbn"], f), NARROW * f, "inoise")
        white_p, flicker_p = densities(nearest(parts["vbp"], f), NARROW * f, "inoise")
        if flicker:
            return gate_referred(flicker_n, flicker_p, weights)
        return gate_referred(white_n, white_p, weights)

    # the white level is taken inside the loop's band, since the gate nodes roll it off above
    flicker_low = referred(FLICKER_HZ[0], True)
    exponent = flicker_exponent(flicker_low, referred(FLICKER_HZ[1], True))
    return capacitance, referred(FLICKER_HZ[1], False), flicker_low, exponent


def pfd_duty(runner, vtune):
    """Reset pulse of the PFD driving the pump, with aligned inputs, as a share of the
    reference period. The inputs run at a fifth of the period to keep the run short, and
    the second edge pair is measured, after the first has reset the PFD."""
    env = runner.env
    vdd = env.vdd
    repeat = 0.2 / REFERENCE_HZ
    first = 2e-9
    lines = [
        ".subckt noise_driver a y vdd vss",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ".ends",
        *pump_lines(vdd, vtune),
        f"vref refsource 0 pulse(0 {vdd} {first:.3e} 100p 100p {repeat / 2 - 100e-12:.6e} {repeat:.6e})",
        f"vfb fbsource 0 pulse(0 {vdd} {first:.3e} 100p 100p {repeat / 2 - 100e-12:.6e} {repeat:.6e})",
        "xref1 refsource refmid vdd 0 noise_driver",
        "xref2 refmid ref vdd 0 noise_driver",
        "xfb1 fbsource fbmid vdd 0 noise_driver",
        "xfb2 fbmid fb vdd 0 noise_driver",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
    ]
    data = runner.folder / "pfd_duty.txt"
    stop = first + 1.5 * repeat
    runner.run(runner.write("pfd_duty", "pfd reset pulse into the pump", lines,
                            [f"tran {PFD_STEP} {stop:.6e} 0 {PFD_STEP}", f"wrdata {data} v(up) v(dn)"]))
    wave = runner.wave(data)
    widths = []
    for signal in ("v(up)", "v(dn)"):
        rise = crossings(wave["time"], wave[signal], vdd / 2, rising=True)
        fall = crossings(wave["time"], wave[signal], vdd / 2, rising=False)
        rise = rise[rise > first + repeat / 2]
        if len(rise) != 1:
            raise NoiseError(f"pfd_duty: {len(rise)} rising edges of {signal} at the second input edge")
        after = fall[fall > rise[0]]
        if len(after) == 0:
            raise NoiseError(f"pfd_duty: {signal} never falls after the second input edge")
        widths.append(after[0] - rise[0])
    width = float(np.mean(widths))
    if not 10e-12 < width < repeat / 4:
        raise NoiseError(f"pfd_duty: reset pulse of {width * 1e12:.1f} ps")
    return width * REFERENCE_HZ


def pump_lines(vdd, vtune):
    code = [(RATIO >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    return [
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vpreset preset 0 0",
        f"vmid vmid 0 {0.875 * vdd / 1.8:.6f}",
        *[f"vcode{4 - index} code{4 - index} 0 {bit * vdd}" for index, bit in enumerate(code)],
        "xbias en ibias_pump ibias_ring vdd 0 bias",
        "rring ibias_ring 0 10k",
        "xpump up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias_pump vctrl vrep vdd 0 charge_pump",
        f"vhold vctrl 0 {vtune:.6f}",
        "hsense sense 0 vhold 1",
    ]


def pump_noise(runner, vtune):
    """Output current noise of the pump with up and down both on, into vctrl at lock."""
    env = runner.env
    vdd = env.vdd
    lines = [*pump_lines(vdd, vtune), f"vup up 0 dc {vdd} ac 1", "vupb upb 0 0", f"vdn dn 0 {vdd}", "vdnb dnb 0 0"]
    frequencies = (*FLICKER_HZ, WHITE_HZ)
    found = noise_cases(runner, "pump_noise", "pump output current noise, up and down on", lines, "v(sense)",
                        "vup", [[]], frequencies)[0]
    white, _ = densities(nearest(found, WHITE_HZ), NARROW * WHITE_HZ)
    _, low = densities(nearest(found, FLICKER_HZ[0]), NARROW * FLICKER_HZ[0])
    _, high = densities(nearest(found, FLICKER_HZ[1]), NARROW * FLICKER_HZ[1])
    return sum(white.values()), sum(low.values()), flicker_exponent(sum(low.values()), sum(high.values()))


def receiver_noise(runner):
    """Output noise of the receiver's amplifier at the crossing, and its gain from the
    differential input at the reference frequency."""
    env = runner.env
    vdd = env.vdd
    lines = [
        ".subckt noise_load a y vdd vss",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ".ends",
        f"vdd vdd 0 {vdd}",
        f"vsourcep sourcep 0 dc {REFERENCE_COMMON_MODE} ac 0.5",
        f"vsourcen sourcen 0 dc {REFERENCE_COMMON_MODE} ac 0.5 180",
        "rsourcep sourcep refp 50",
        "rsourcen sourcen refn 50",
        "cpadp refp 0 1p",
        "cpadn refn 0 1p",
        "xreceiver refp refn out vdd 0 receiver",
        "cload out 0 50f",
        "xload1 out load1 vdd 0 noise_load",
        "xload2 out load2 vdd 0 noise_load",
        "xload3 out load3 vdd 0 noise_load",
    ]
    data = runner.folder / "receiver_noise.txt"
    control = [
        f"ac lin 1 {REFERENCE_HZ:.6e} {REFERENCE_HZ:.6e}",
        "print mag(v(xreceiver.amp))",
        "destroy all",
        "noise v(xreceiver.amp) vsourcep dec 20 1e3 2e10",
        "setplot noise1",
        f"wrdata {data} onoise_spectrum",
    ]
    text = runner.run(runner.write("receiver_noise", "receiver output noise at the crossing", lines, control,
                                   sparse=True))
    gain = re.findall(r"mag\(v\(xreceiver\.amp\)\)\s*=\s*(\S+)", text)
    if len(gain) != 1:
        raise NoiseError("receiver_noise: no gain at the reference frequency")
    f, spectrum = read_spectrum(data)
    return f, spectrum ** 2, float(gain[0])


def read_spectrum(path):
    """Frequency and density columns of a noise spectrum written by wrdata."""
    try:
        rows = Path(path).read_text().split("\n")
    except OSError as error:
        raise NoiseError(f"cannot read the noise spectrum: {error}") from None
    if not rows or rows[0].split() != ["frequency", "onoise_spectrum"]:
        raise NoiseError(f"{path}: not a frequency and onoise_spectrum table")
    try:
        table = np.array([[float(value) for value in row.split()] for row in rows[1:] if row.strip()])
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 2 or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: fewer than two finite rows of two columns")
    return table[:, 0], table[:, 1]


# the budget

SOURCES = ("ring", "ring_bias", "r1", "r3", "pump", "receiver")
LABELS = {
    "ring": "ring devices",
    "ring_bias": "ring V-to-I and bias",
    "r1": "filter R1",
    "r3": "filter R3",
    "pump": "charge pump",
    "receiver": "reference receiver",
}


@dataclass
class Measurements:
    """What the decks of one corner give, before the loop shapes it."""
    band: int
    vtune: float
    hz: float
    ring: RingSensitivity
    stage_white: np.ndarray
    stage_flicker: dict
    ring_exponent: float
    bias_white: float
    bias_flicker: float
    bias_exponent: float
    vbp_share: float
    duty: float
    pump_white: float
    pump_flicker: float
    pump_exponent: float
    receiver_f: np.ndarray
    receiver_spectrum: np.ndarray
    receiver_gain: float
    temperature: float
    cpu: float
    seconds: dict


@dataclass
class Budget:
    total_ps: float
    parts: dict
    csv: Path
    measured: Measurements
    notes: dict

    def lines(self):
        measured, ring = self.measured, self.measured.ring
        parts = ", ".join(f"{LABELS[name]} {value:.2f} ({100 * (value / self.total_ps) ** 2:.1f} %)"
                          for name, value in ((name, self.parts[name]) for name in SOURCES))
        return [
            f"jitter estimate at {TARGET_HZ / 1e6:.0f} MHz, {BAND_HZ[0] / 1e3:.0f} kHz to {BAND_HZ[1] / 1e6:.0f} MHz, "
            f"from .noise and the ring's impulse sensitivity (no noise transient): {self.total_ps:.2f} ps rms",
            f"jitter estimate by source, ps rms (share of the variance): {parts}",
            f"ring impulse sensitivity at band {measured.band}, vtune {measured.vtune:.4f} V, "
            f"{measured.hz / 1e6:.2f} MHz: rms {self.notes['isf_rms']:.3f}, dc {self.notes['isf_dc']:.4f}, "
            f"q_max {self.notes['q_max'] * 1e15:.0f} fC, kick {KICK_CHARGE * 1e15:.1f} fC, "
            f"doubled kick off linear by {100 * ring.linearity:.1f} %",
            f"noise estimate inputs: vbp carries {100 * measured.vbp_share:.0f} % of the ring's gain, "
            f"pump on {100 * measured.duty:.2f} % of the time, receiver gain "
            f"{measured.receiver_gain:.1f}, sampled receiver jitter {self.notes['receiver_jitter_ps']:.3f} ps rms, "
            f"flicker slopes ring {measured.ring_exponent:.2f}, bias {measured.bias_exponent:.2f}, "
            f"pump {measured.pump_exponent:.2f}",
            f"ngspice CPU {measured.cpu:.0f} s: "
            + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in measured.seconds.items()),
            f"phase noise estimate by source: {self.csv}",
        ]

    def figures(self):
        """Each source's part as a figure named for the estimate it is."""
        return [(f"jitter_estimate_{name}_ps", self.parts[name]) for name in SOURCES]


def measure(env, band=None, vtune=None):
    """Runs every deck of the budget at the corner of `env`."""
    runner = Runner(env)
    band, vtune, hz = operating_point(runner, band, vtune)
    ring = ring_sensitivity(runner, band, vtune, hz)
    if abs(ring.linearity) > LINEARITY_LIMIT:
        raise NoiseError(f"a doubled kick moves the phase {2 * (1 + ring.linearity):.2f} times as far, "
                         f"off linear by more than {LINEARITY_LIMIT:.0%}")
    white, flicker, ring_exponent = stage_noise(runner, ring)
    weights = gate_weights(runner, band, vtune)
    ring.capacitance, bias_white, bias_flicker, bias_exponent = held_oscillator(runner, band, vtune, ring, hz,
                                                                                weights)
    duty = pfd_duty(runner, vtune)
    pump_white, pump_flicker, pump_exponent = pump_noise(runner, vtune)
    receiver_f, receiver_spectrum, receiver_gain = receiver_noise(runner)
    return Measurements(band, vtune, hz, ring, white, flicker, ring_exponent, bias_white, bias_flicker,
                        bias_exponent, weights[1], duty, pump_white, pump_flicker, pump_exponent, receiver_f,
                        receiver_spectrum, receiver_gain, env.temperature, runner.cpu, runner.seconds)


def combine(loop, measured, folder):
    """Each source through the loop, integrated over the band, and the phase noise by source
    written to folder/phase_noise.csv."""
    f = frequency_grid()
    kelvin = measured.temperature + 273.15
    transfer = output_transfers(loop, f)
    ring = measured.ring

    # the receiver's noise is sampled once a reference period, at its rising crossing
    slope = measured.receiver_gain * 2 * math.pi * loop.reference_hz * RECEIVER_SWING
    timing = folded_density(f, measured.receiver_f, measured.receiver_spectrum, loop.reference_hz) / slope ** 2
    receiver_variance = float(np.trapezoid(measured.receiver_spectrum, measured.receiver_f)) / slope ** 2

    # white pump noise flows for the reset pulse alone, and its flicker is sampled at that duty
    pump = (measured.duty * measured.pump_white
            + measured.duty ** 2 * measured.pump_flicker * (FLICKER_HZ[0] / f) ** measured.pump_exponent)
    bias = measured.bias_white + measured.bias_flicker * (FLICKER_HZ[0] / f) ** measured.bias_exponent
    density = {
        "ring": ring_phase_density(f, ring.sensitivity, measured.stage_white, measured.stage_flicker,
                                   FLICKER_HZ[0], measured.ring_exponent) * transfer["oscillator"],
        "ring_bias": bias * transfer["vtune"],
        "r1": 4 * BOLTZMANN * kelvin * loop.r1 * transfer["r1"],
        "r3": 4 * BOLTZMANN * kelvin * loop.r3 * transfer["r3"],
        "pump": pump * transfer["pump"],
        "receiver": (2 * math.pi * loop.reference_hz) ** 2 * timing * transfer["reference"],
    }
    parts = {name: jitter_ps(f, to_dbc(density[name]), loop.carrier_hz) for name in SOURCES}
    total_density = sum(density.values())
    total = jitter_ps(f, to_dbc(total_density), loop.carrier_hz)

    csv = Path(folder) / "phase_noise.csv"
    keep = frequency_grid(per_decade=CSV_POINTS_PER_DECADE)
    with csv.open("w") as handle:
        handle.write("# estimate from .noise and the ring's impulse sensitivity, single sideband at "
                     f"{loop.carrier_hz / 1e6:.0f} MHz, dBc/Hz\n")
        handle.write("frequency_hz," + ",".join(SOURCES) + ",total\n")
        for point in keep:
            row = [np.interp(point, f, to_dbc(density[name])) for name in SOURCES]
            row.append(np.interp(point, f, to_dbc(total_density)))
            handle.write(f"{point:.6e}," + ",".join(f"{value:.2f}" for value in row) + "\n")

    q_max = ring.capacitance * ring.swing
    rms, dc = isf.moments(ring.phase, ring.sensitivity)
    notes = {"q_max": q_max, "isf_rms": rms * q_max, "isf_dc": dc * q_max,
             "receiver_jitter_ps": math.sqrt(receiver_variance) * 1e12}
    return Budget(total, parts, csv, measured, notes)


def budget(loop, env=None, band=None, vtune=None):
    """Jitter by source in ps rms at the corner of `env`, from the decks run here. band and
    vtune, where the caller has them, skip the search for the ring's lock point."""
    if not isinstance(loop, Loop):
        raise NoiseError("budget needs a Loop")
    env = env or environment()
    return combine(loop, measure(env, band, vtune), env.folder)


# trying the budget outside signoff

NOMINAL = Loop(pump_current=RATIO * 1.67e-6, kvco=0.47 * TARGET_HZ, r1=18e3, c1=20e-12, c2=0.3e-12,
               r3=10e3, c3=0.2e-12)

CORNER_HEADER = """* {corner} at {vdd} V, {temp} C, written by traclk.noise
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_{process}.spice
.include {kit}/continuous/parameters_res_{passives}.spice
.include {kit}/continuous/parameters_cap_{passives}.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/{process}.spice
.include {kit}/corners/{process}/specialized_cells.spice
.include {kit}/rescap/res_{rescap}__cap_{rescap}.spice
.include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice
.option seed=1
.temp {temp}
.param vdd={vdd}
"""


def write_typical_corner(folder):
    """A tt header and the cells in one netlist, as signoff gives them to a command bench."""
    combined = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        raise NoiseError(f"{combined} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(CORNER_HEADER.format(corner="tt", vdd=1.8, temp=27, kit=combined, process="tt",
                                           passives="nom", rescap="typical"))
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / "spice" / f"{cell}.spice").read_text() for cell in CELLS))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": "1.8"}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m traclk.noise",
                                     description="jitter estimate of traclk at one corner")
    parser.add_argument("--folder", type=Path, help="run folder, with a tt header and netlist written into it")
    parser.add_argument("--band", type=int)
    parser.add_argument("--vtune", type=float)
    for name in ("pump_current", "kvco", "r1", "c1", "c2", "r3", "c3"):
        parser.add_argument(f"--{name.replace('_', '-')}", type=float, default=getattr(NOMINAL, name))
    options = parser.parse_args(arguments)
    loop = Loop(options.pump_current, options.kvco, options.r1, options.c1, options.c2, options.r3, options.c3)
    variables = write_typical_corner(options.folder.resolve()) if options.folder else None
    result = budget(loop, environment(variables), options.band, options.vtune)
    for line in result.lines():
        print(line)


if __name__ == "__main__":
    try:
        main()
    except NoiseError as error:
        print(f"noise: {error}", file=sys.stderr)
        sys.exit(1)
