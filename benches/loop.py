#!/usr/bin/env python3
"""Closed-loop bench of traclk at one corner: lock, static phase error, power and step response."""

import argparse
import importlib.util
import json
import math
import os
import sys
import threading
import time
from concurrent.futures import CancelledError, Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk import kit, loop_verdict, measure, ngspice  # noqa: E402
from traclk import lock_search as lock_figures  # noqa: E402
from traclk.waveform import SimulationError, check_log, read_raw, read_wrdata  # noqa: E402

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 16
RATIOS = range(12, 17)
TARGET_HZ = RATIO * REFERENCE_HZ
FEEDBACK_LATE = 1e-9
PRESET_LATE = PERIOD * 30 / 360
# at 20 ps the simulated ring period at ff hangs on where the time points fall on its edges
# (doc/notes/loop-search-ff-repeatability.md), and a lock voltage holds only at the step it was found with
STEP = 10e-12
LEAD_IN_DEGREES = 30
LEAD_IN = PERIOD * LEAD_IN_DEGREES / 360
SHUNT_CAPACITANCE = 0.5e-12
CONTROL_RANGE = (0.45, 1.30)
CURVE_POINTS = (0.45, 0.65, 1.10, 1.30)
CURVE_SPACING = 0.01
GAIN_STEP = 0.05
NOMINAL_GAIN = 0.45
LOCK_SPAN = 0.025
# the linear loop lacks the slow tail that the replica node's lag behind vctrl (about 0.2 us)
# gives the pump's charge sharing, and planned to 1 ps it left the settling run 3 ps from
# settled at tt, so the plan goes to 0.1 ps
SETTLE_DRIFT = 0.1e-12
SETTLE_MAX_CYCLES = 300
BLOCKS = ("receiver", "pfd", "charge_pump", "ring_vco", "phase_buffers", "divider", "bias", "window_comparator")

LOCK_TOLERANCE = 5e-5
SEARCH_POINTS = 5
SEARCH_FIRST = 120e-9
SEARCH_FIRST_SETTLE = 30e-9
SEARCH_TIME = 80e-9
SEARCH_SETTLE = 10e-9
SNAPSHOT_AFTER_FEEDBACK = 2e-9
# the transistor runs start this far ahead of a feedback edge, which leaves the reference
# sine its lead-in and the receiver's delay ahead of an edge 1 ns late
RUN_LEAD = 6e-9
# the comparator's clock input as the receiver sees it, matched at ss to 0.4 ps of reference edge
COMPARATOR_CLOCK_LOAD = 8e-15
STEP_CYCLES = 20
SPE_CYCLES = 30
PARTS = ("prelim", "search", "settle", "step", "spe")


class BenchError(RuntimeError):
    pass


CPU = {"seconds": 0.0}
CPU_LOCK = threading.Lock()


def environment():
    try:
        env = {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None
    env["ratio"] = ratio_of(os.environ.get("SIGNOFF_N", ""))
    env["step"] = step_of(os.environ.get("SIGNOFF_STEP_PS", ""))
    return env


def ratio_of(text):
    """Division ratio from signoff's n parameter (signoff sim ... --at n=13), 16 without it."""
    if not text:
        return 16
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"n = {text!r} is not a number") from None
    if value != int(value) or int(value) not in RATIOS:
        raise BenchError(f"n = {text} is not a ratio from {RATIOS[0]} to {RATIOS[-1]}")
    return int(value)


def step_of(text):
    """Largest time step from signoff's step_ps parameter, for runs outside CI that compare
    the bench's STEP with a finer one or with the 20 ps it once used, never a coarser one."""
    if not text:
        return STEP
    try:
        value = float(text) * 1e-12
    except ValueError:
        raise BenchError(f"step_ps = {text!r} is not a number") from None
    if not 0 < value <= 20e-12:
        raise BenchError(f"step_ps = {text} is not above 0 and at most 20")
    return value


def configure(ratio, step):
    global RATIO, TARGET_HZ, STEP
    RATIO = ratio
    TARGET_HZ = ratio * REFERENCE_HZ
    STEP = step


def preset_voltage(vdd):
    """The ladder's mid tap, to which the pump presets vctrl."""
    return 0.875 * vdd / 1.8


def bits(value, width):
    return [(value >> position) & 1 for position in reversed(range(width))]


def levels(prefix, value, width, vdd):
    return [f"v{prefix}{width - 1 - index} {prefix}{width - 1 - index} 0 {bit * vdd}"
            for index, bit in enumerate(bits(value, width))]


def phase_loads():
    lines = []
    for phase in range(8):
        lines.append(f"cload{phase} ck{phase} 0 50f")
        lines.append(f"xload{phase} ck{phase} 0 0 vdd vdd mux{phase} sky130_fd_sc_hd__inv_1")
    return lines


def cell(name, models):
    return f"{name}_model" if name in models else name


# one edge in flight, as the latched states of the ring can't hold it
RING_EDGE = {0: 1, 5: 0, 2: 1, 7: 0, 4: 0, 1: 1, 6: 0, 3: 1}


def oscillator_lines(env, models, band, vtune):
    """Ring, buffers and bias with the phase loads and the divider input, vtune from a
    source. The transistor ring runs from the first time point with one edge in flight,
    as in the loop runs: started by an enable pulse it still read 900 ppm slow at ss
    20 ns later, and settled 17 ppm away from the loop's own ring."""
    vdd = env["vdd"]
    ring = cell("ring_vco", models)
    if "ring_vco" in models:
        start = [f"ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    else:
        start = [f"ven en 0 {vdd}", ".ic " + " ".join(f"v(r{node})={level * vdd}" for node, level in RING_EDGE.items())]
    return [
        f"vdd vdd 0 {vdd}",
        f"vbias_en bias_en 0 {vdd}",
        *start,
        f"vtune vtune 0 {vtune}",
        *levels("band", band, 4, vdd),
        f"xbias bias_en ibias_pump ibias_ring vdd 0 {cell('bias', models)}",
        f"xring vtune band3 band2 band1 band0 ibias_ring en r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 {ring}",
        f"xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 {cell('phase_buffers', models)}",
        "rpump ibias_pump 0 10k",
        *phase_loads(),
        "xdivin ck0 0 0 vdd vdd divin sky130_fd_sc_hd__inv_1",
    ]


def top_level(models, oscillator=None, idle_pump=False):
    """spice/traclk.spice with the named blocks swapped for their stand-ins. With
    `oscillator` (the ring's measured frequency against vtune and the feedback edge's
    crossings from measure.rising_edge_shape) the ring, buffers and divider become the
    fitted phase integrator. With `idle_pump` the pump's switches are tied off and the PFD
    drives nothing, so the loop stays open with every other block in place. A window
    comparator stand-in gets a capacitor in place of its clock input, so that the receiver's
    edge keeps its delay and slope."""
    text = (ROOT / "spice/traclk.spice").read_text()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        name = fields[-1] if fields and fields[0].lower().startswith("x") else None
        if oscillator and name in ("phase_buffers", "divider"):
            continue
        if oscillator and name == "ring_vco":
            lines.append(f"xoscillator vtune ring_en fb vdd vss oscillator_divider_model ratio={RATIO}"
                         + oscillator_parameters(oscillator))
            lines += ring_bias_load()
            continue
        if idle_pump and name == "pfd":
            fields[3:7] = ["pfd_up", "pfd_upb", "pfd_dn", "pfd_dnb"]
        if idle_pump and name == "charge_pump":
            fields[1:5] = ["vss", "vdd", "vss", "vdd"]
        if name in models:
            fields[-1] += "_model"
        lines.append(" ".join(fields) if name else line)
        if name == "window_comparator" and name in models:
            lines.append(f"cclock_load {fields[2]} {fields[-2]} {COMPARATOR_CLOCK_LOAD:g}")
    return "\n".join(lines)


# the ring's dc load on its bias line, copied beside the stand-in oscillator so that the bias
# settles as it does with the ring and the static phase error run can start from its state
RING_BIAS_LOAD = ("xibiasdiode", "xibiasres")
RING_BIAS_NODES = {"ibias": "ibias_ring", "ibiassource": "ring_bias_source"}


def ring_bias_load():
    lines = []
    for line in (ROOT / "spice/ring_vco.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in RING_BIAS_LOAD:
            lines.append(" ".join([f"{fields[0]}_copy", *(RING_BIAS_NODES.get(field, field) for field in fields[1:])]))
    if len(lines) != len(RING_BIAS_LOAD):
        raise BenchError(f"spice/ring_vco.spice has not exactly one each of {', '.join(RING_BIAS_LOAD)}")
    return lines


CURVE_SIZE = 11
CURVE_ENDS = (0.0, 2.0)


def oscillator_parameters(oscillator):
    """Parameters of oscillator_divider_model: the measured curve, carried on along its end
    segments to 0 V and to 2 V and beyond, until the table's CURVE_SIZE points are filled,
    so that it covers every vtune, and the feedback edge's crossings."""
    tunes, frequencies = (np.array(values, dtype=float) for values in zip(*oscillator["curve"]))
    if not 2 <= len(tunes) <= CURVE_SIZE - 2 or np.any(np.diff(tunes) <= 0) or tunes[0] <= CURVE_ENDS[0] \
            or tunes[-1] >= CURVE_ENDS[1] or np.any(frequencies <= 0):
        raise BenchError(f"the oscillator curve needs 2 to {CURVE_SIZE - 2} points of rising vtune inside "
                         f"{CURVE_ENDS[0]} to {CURVE_ENDS[1]} V")
    low = frequencies[0] + (CURVE_ENDS[0] - tunes[0]) * (frequencies[1] - frequencies[0]) / (tunes[1] - tunes[0])
    slope = (frequencies[-1] - frequencies[-2]) / (tunes[-1] - tunes[-2])
    above = CURVE_ENDS[1] + np.arange(CURVE_SIZE - 1 - len(tunes))
    # a floor keeps the phase moving forward, as the ring's own floor current does
    tunes = np.concatenate(([CURVE_ENDS[0]], tunes, above))
    frequencies = np.concatenate(([max(low, 0.1 * frequencies[0])], frequencies,
                                  frequencies[-1] + (above - tunes[-len(above) - 1]) * slope))
    points = "".join(f" tune{index}={tune:.6g} freq{index}={frequency:.9g}"
                     for index, (tune, frequency) in enumerate(zip(tunes, frequencies)))
    crossings = "".join(f" rise{round(100 * level)}={offset:.6g}"
                        for level, offset in zip(measure.EDGE_LEVELS, oscillator.get("edge") or ()))
    return points + crossings


def ring_start(vdd, behavioural, snapshot):
    """The transistor ring runs from the first time point, from a snapshot of a running loop
    or else with one edge in flight, so the feedback keeps its period from the first edge on.
    A behavioural oscillator is enabled after the operating point instead, since its phase
    would grow without bound in it."""
    if behavioural:
        return [f"ven ring_en 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    if snapshot:
        return [f"ven ring_en 0 {vdd}", *initial_conditions(snapshot)]
    return [f"ven ring_en 0 {vdd}",
            ".ic " + " ".join(f"v(xtraclk.r{node})={level * vdd}" for node, level in RING_EDGE.items())]


def initial_conditions(voltages, per_line=6):
    items = [f"v({node})={value:.9g}" for node, value in sorted(voltages.items())]
    return [".ic " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]


# the nodes that a snapshot carries: the oscillator, its loads and the bias, which hold the
# slow states (bank plates, bias lines, divider count) that a cold start would have to settle
SNAPSHOT_PARTS = ("xtraclk.xring.", "xtraclk.xbuffers.", "xtraclk.xdivider.", "xtraclk.xbias.", "xload")
SNAPSHOT_NODES = {"fb", *(f"ck{phase}" for phase in range(8)), *(f"mux{phase}" for phase in range(8)),
                  *(f"xtraclk.r{phase}" for phase in range(8)), "xtraclk.ibias_ring", "xtraclk.ibias_pump"}


def snapshot(wave, index):
    """Voltages of the snapshot nodes at one time point of a run read with read_raw. Device
    body nodes (named with '#') are left to the operating point."""
    state = {}
    for name, values in wave.items():
        if not (name.startswith("v(") and name.endswith(")")):
            continue
        node = name[2:-1]
        if "#" not in node and (node in SNAPSHOT_NODES or node.startswith(SNAPSHOT_PARTS)):
            state[node] = float(values[index])
    if not any(node.startswith("xtraclk.xring.") for node in state):
        raise BenchError("the snapshot holds no node of the ring")
    return state


def filter_state(voltage):
    return {"vctrl": voltage, "zero": voltage, "vtune": voltage}


FILTER_NODES = {"vctrl": "xtraclk.vctrl", "zero": "xtraclk.xfilter.zero", "vtune": "xtraclk.vtune"}


def loop_lines(env, models, band, code, state, start, oscillator=None, idle_pump=False, snapshot=None):
    """The whole loop from the filter voltages in `state`, and from `snapshot` for the
    oscillator when it is given. The reference sine starts at `start`, LEAD_IN_DEGREES
    ahead of its rising zero crossing, so the receiver's output is low until then."""
    vdd = env["vdd"]
    behavioural = bool(oscillator) or "ring_vco" in models
    return [
        top_level(models, oscillator, idle_pump),
        f"vdd vdd 0 {vdd}",
        f"vbias_en bias_en 0 {vdd}",
        *ring_start(vdd, behavioural, snapshot),
        "vpreset preset 0 0",
        f"vmode mode 0 {vdd}",
        *levels("band", band, 4, vdd),
        *levels("code", code, 5, vdd),
        *levels("ratio", RATIO, 5, vdd),
        # board reference: 400 mV peak differential at 0.9 V, 50 ohm a side, pad capacitance
        f"vrefp sourcep 0 sin(0.9 0.2 {REFERENCE_HZ} {start} 0 {-LEAD_IN_DEGREES})",
        f"vrefn sourcen 0 sin(0.9 -0.2 {REFERENCE_HZ} {start} 0 {-LEAD_IN_DEGREES})",
        "rsourcep sourcep refp 50",
        "rsourcen sourcen refn 50",
        "cpadp refp 0 1p",
        "cpadn refn 0 1p",
        "xtraclk refp refn bias_en ring_en preset mode band3 band2 band1 band0 code4 code3 code2 code1 code0",
        "+ ratio4 ratio3 ratio2 ratio1 ratio0 ref fb lo hi ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 traclk",
        *([] if oscillator else phase_loads()),
        ".ic " + " ".join(f"v({FILTER_NODES[name]})={state[name]:.9g}" for name in FILTER_NODES),
        # the PFD starts idle, since its latches can settle either way in the operating point,
        # and holding its outputs alone leaves a latch set behind them
        f".ic v(xtraclk.xpfd.set_up)=0 v(xtraclk.xpfd.set_dn)=0 v(xtraclk.xpfd.upn)={vdd} "
        f"v(xtraclk.xpfd.dnn)={vdd}",
        # the divider has no reset, so every 2/3 cell starts idle, as on its own bench
        *([] if oscillator or snapshot or "divider" in models else
          [".ic " + " ".join(f"v(xtraclk.xdivider.xcell{index}.{node})={vdd}"
                             for index in range(4) for node in ("qan", "qbn", "mon"))]),
    ]


def write_deck(env, name, title, lines, analysis, vectors, models, behavioural=False, data_command=True,
               raw=False):
    """A deck that writes `vectors` with wrdata, or to a binary raw file with `raw`, or every
    vector to a raw file when `vectors` is None. Without `data_command` the analysis writes
    its own files."""
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    raw = raw or vectors is None
    data = folder / f"{name}.{'raw' if raw else 'txt'}"
    data.unlink(missing_ok=True)
    includes = [f".include {env['header']}", f".include {env['netlist']}"]
    if models or behavioural:
        includes.append(f".include {ROOT / 'model/blocks.spice'}")
    if raw:
        output = [f"write {data}"]
    else:
        output = [f"wrdata {data} {' '.join(vectors)}"] if data_command else []
    text = "\n".join([
        title,
        *includes,
        kit.inverter(BenchError),
        *lines,
        # a path to ground on every node, for the operating point of the divider's dynamic nodes
        ".options method=trap rshunt=1e12 klu",
        ".save all" if vectors is None else f".save {' '.join(vectors)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        analysis,
        *output,
        ".endc",
        ".end",
        "",
    ])
    deck.write_text(text)
    return deck, data


def run(deck, timeout):
    """Runs ngspice on a deck and returns the CPU seconds that it took."""
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        returncode, seconds = ngspice.run(deck, handle, timeout=timeout)
    if returncode < 0:
        raise BenchError(f"{deck.name}: ngspice stopped by signal {-returncode} "
                         f"(time-out {timeout} s); see {log}")
    try:
        check_log(log.read_text(errors="replace"), deck.name)
    except SimulationError as fault:
        raise BenchError(f"{fault}; see {log}") from None
    if returncode != 0:
        raise BenchError(f"{deck.name}: ngspice failed ({returncode}); see {log}")
    with CPU_LOCK:
        CPU["seconds"] += seconds
    return seconds


def ring_frequency(wave):
    late = wave["time"] > 20e-9
    return measure.frequency(wave["time"][late], wave["v(ck0)"][late], wave["vdd"] / 2)


def oscillator_frequency(env, models, band, vtune, tag):
    deck, data = write_deck(env, f"ring_{tag}", "ring at one band and vtune",
                            oscillator_lines(env, models, band, vtune), f"tran {STEP} 40n 0 {STEP}",
                            ["v(ck0)"], models)
    run(deck, 600)
    return ring_frequency({**read_wrdata(data), "vdd": env["vdd"]})


def oscillator_frequencies(env, models, band, vtunes, tag):
    """The ring's frequency at several vtune in one ngspice process, so the models are
    parsed once."""
    analysis = []
    files = []
    for index, vtune in enumerate(vtunes):
        data = env["folder"] / f"ring_{tag}{index}.txt"
        data.unlink(missing_ok=True)
        files.append(data)
        analysis += [f"alter vtune dc = {vtune}", f"tran {STEP} 40n 0 {STEP}", f"wrdata {data} v(ck0)", "destroy all"]
    deck, _ = write_deck(env, f"ring_{tag}", "ring at one band over vtune",
                         oscillator_lines(env, models, band, vtunes[0]), "\n".join(analysis), ["v(ck0)"], models,
                         data_command=False)
    run(deck, 1200)
    return [ring_frequency({**read_wrdata(data), "vdd": env["vdd"]}) for data in files]


def preset_band(env, models):
    """Binary search of the band at the preset vtune, as calibration does: band 15 is the
    fastest. Returns the band and its frequency there."""
    vmid = preset_voltage(env["vdd"])
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = oscillator_frequency(env, models, band, vmid, f"search{band}")
        return measured[band]

    band = 8
    for step in (4, 2, 1):
        band += step if frequency(band) < TARGET_HZ else -step
    other = band + 1 if frequency(band) < TARGET_HZ else band - 1
    if 0 <= other <= 15 and abs(frequency(other) - TARGET_HZ) < abs(frequency(band) - TARGET_HZ):
        band = other
    return band, frequency(band)


def curve_tunes(vmid, at_preset):
    """The curve's vtune points besides the preset: the ends of the control range, the
    gain points beside the preset, and two points astride the lock voltage expected from
    a nominal gain, since linear interpolation across the wide gaps read the ring 0.2 %
    slow at ss. A point within CURVE_SPACING of an earlier one is left out."""
    expected = vmid + (TARGET_HZ / at_preset - 1) / NOMINAL_GAIN
    expected = min(max(expected, CONTROL_RANGE[0] + LOCK_SPAN), CONTROL_RANGE[1] - LOCK_SPAN)
    tunes = [vmid]
    for tune in (vmid - GAIN_STEP, vmid + GAIN_STEP, expected - LOCK_SPAN, expected + LOCK_SPAN, *CURVE_POINTS):
        if all(abs(tune - other) >= CURVE_SPACING for other in tunes):
            tunes.append(tune)
    return tunes[1:]


def ring_curve(env, models, band, at_preset):
    """The ring's frequency at `band` over the control range, its fractional gain at the
    preset vtune, and the vtune at which it runs at TARGET_HZ on that curve."""
    vmid = preset_voltage(env["vdd"])
    tunes = curve_tunes(vmid, at_preset)
    frequencies = oscillator_frequencies(env, models, band, tunes, "curve")
    points = sorted([*zip(tunes, frequencies), (vmid, at_preset)])
    below, above = frequencies[0], frequencies[1]
    slope = (above - below) / (2 * GAIN_STEP)
    tunes, frequencies = (np.array(values) for values in zip(*points))
    if slope <= 0 or np.any(np.diff(frequencies) <= 0):
        raise BenchError(f"the ring's frequency at band {band} does not rise with vtune: "
                         + ", ".join(f"{tune:.3f} V {frequency / 1e6:.2f} MHz" for tune, frequency in points))
    if not frequencies[0] <= TARGET_HZ <= frequencies[-1]:
        raise BenchError(f"band {band} runs {frequencies[0] / 1e6:.1f} to {frequencies[-1] / 1e6:.1f} MHz over "
                         f"{tunes[0]:.2f} to {tunes[-1]:.2f} V, which misses {TARGET_HZ / 1e6:g} MHz")
    lock = float(np.interp(TARGET_HZ, frequencies, tunes))
    return [(float(tune), float(frequency)) for tune, frequency in points], slope / at_preset, slope, lock


def curve_gain(curve, vtune):
    """Fractional gain of the curve's segment that holds `vtune`, at TARGET_HZ."""
    tunes, frequencies = (np.array(values) for values in zip(*curve))
    index = int(np.clip(np.searchsorted(tunes, vtune), 1, len(tunes) - 1))
    return float((frequencies[index] - frequencies[index - 1]) / (tunes[index] - tunes[index - 1]) / TARGET_HZ)


def pump_measurement(env, models, code):
    """Pump current into mid vctrl, and R1 and C1 from the step that current makes on the filter."""
    vdd = env["vdd"]
    vmid = 0.875 * vdd / 1.8
    common = [
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        f"vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 0",
        f"vdnb dnb 0 {vdd}",
        "vpreset preset 0 0",
        f"vmid vmid 0 {vmid}",
        *levels("code", code, 5, vdd),
        f"xbias en ibias_pump ibias_ring vdd 0 {cell('bias', models)}",
        "rring ibias_ring 0 10k",
        "xpump up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias_pump vctrl vrep vdd 0 "
        + cell("charge_pump", models),
    ]
    held = common + [f"vhold vctrl 0 {vmid}"]
    deck, data = write_deck(env, "pump_current", "pump current into mid vctrl", held, "tran 1n 2u 0 10n",
                            ["i(vhold)"], models)
    run(deck, 600)
    wave = read_wrdata(data)
    current = float(np.mean(wave["i(vhold)"][wave["time"] > 1.5e-6]))
    # the step on the filter, v = I*R1 + I*t/C1 once C2 has charged, kept inside the compliance range
    base = 0.45
    charged = common + ["xfilter vctrl vtune 0 loop_filter", f".ic v(vctrl)={base} v(vtune)={base} v(xfilter.zero)={base}"]
    deck, data = write_deck(env, "pump_step", "pump step on the filter", charged, "tran 0.5n 160n 0 0.5n",
                            ["v(vctrl)"], models)
    run(deck, 600)
    wave = read_wrdata(data)
    window = (wave["time"] > 40e-9) & (wave["time"] < 150e-9)
    slope, intercept = np.polyfit(wave["time"][window], wave["v(vctrl)"][window] - base, 1)
    # C2 and C3 take (C2 + C3)/C of the charge ahead of C1, so the step reads R1 (C1/C)^2
    total = abs(current) / slope
    integrating = total - SHUNT_CAPACITANCE
    return current, intercept / abs(current) * (total / integrating) ** 2, integrating


def loop_run(env, models, band, code, state, start, stop, name, vectors, oscillator=None, idle_pump=False,
             snapshot=None, raw=False):
    deck, data = write_deck(env, name, "traclk loop",
                            loop_lines(env, models, band, code, state, start, oscillator, idle_pump, snapshot),
                            f"tran {STEP} {stop} 0 {STEP}", vectors, models, behavioural=bool(oscillator), raw=raw)
    cpu = run(deck, 4 * 3600)
    if vectors is None or raw:
        wave = read_raw(data)
        # the raw file of a whole loop holds some hundred megabytes
        data.unlink()
        return wave, cpu
    return read_wrdata(data), cpu


def reference_start(first_feedback, late, delay):
    """Sine start that puts the first reference edge at the PFD `late` ahead of the first feedback edge."""
    start = first_feedback - late - LEAD_IN - delay
    if start < 0.5e-9:
        raise BenchError(f"first feedback edge at {first_feedback * 1e9:.2f} ns comes too early to lead it")
    return start


def receiver_delay(env, models, band, code, vctrl, oscillator):
    """Delay from the sine's rising zero crossing to the receiver's output edge, from a short
    run with an early reference. The receiver and its loads are the same in every run."""
    early, _ = loop_run(env, models, band, code, filter_state(vctrl), 2e-9, 12e-9, "receiver_delay", ["v(ref)"],
                        oscillator)
    reference = measure.crossings(early["time"], early["v(ref)"], env["vdd"] / 2)
    if len(reference) == 0:
        raise BenchError("no reference edge from the receiver within 10 ns of the sine's start")
    return reference[0] - 2e-9 - LEAD_IN


def first_feedback(wave, vdd):
    feedback = measure.crossings(wave["time"], wave["v(fb)"], vdd / 2)
    feedback = feedback[feedback > 3e-9]
    if len(feedback) == 0:
        raise BenchError("no feedback edge after 3 ns with the reference held")
    return float(feedback[0])


def edges_and_errors(wave, vdd):
    threshold = vdd / 2
    reference = measure.crossings(wave["time"], wave["v(ref)"], threshold)
    feedback = measure.crossings(wave["time"], wave["v(fb)"], threshold)
    times, errors = measure.pair_edges(reference, feedback, PERIOD)
    if len(errors) == 0:
        raise BenchError("no feedback edge near any reference edge")
    return reference, feedback, times, errors


def search_point(env, models, band, code, vtune, index, previous):
    """Frequency of the ring in the open loop with every block on transistors and the
    filter floating at `vtune`. The run starts from the previous point's snapshot when there
    is one, and ends with a snapshot of its own taken just after a feedback edge, so the later
    half of its window is what the next run starts from. A second snapshot, RUN_LEAD ahead of
    the last feedback edge, is what the step and static phase error runs start from."""
    vdd = env["vdd"]
    length, settle = (SEARCH_TIME, SEARCH_SETTLE) if previous else (SEARCH_FIRST, SEARCH_FIRST_SETTLE)
    wave, cpu = loop_run(env, models, band, code, filter_state(vtune), 1.0, length, f"lock_search{index}", None,
                         idle_pump=True, snapshot=previous)

    time = wave["time"]
    edges = measure.crossings(time, wave["v(ck0)"], vdd / 2)
    try:
        figures = lock_figures.point_figures(edges[edges > settle], RATIO, TARGET_HZ)
    except ValueError as error:
        raise BenchError(f"lock search point {index}: {error}") from None

    feedback = measure.crossings(time, wave["v(fb)"], vdd / 2)
    feedback = feedback[feedback > 3e-9]
    feedback = feedback[feedback + SNAPSHOT_AFTER_FEEDBACK < time[-1]]
    if len(feedback) < 2:
        raise BenchError(f"lock search point {index}: fewer than two feedback edges")
    taken = int(np.searchsorted(time, feedback[-1] + SNAPSHOT_AFTER_FEEDBACK))
    following = feedback[-1] + (feedback[-1] - feedback[-2])
    ahead = int(np.searchsorted(time, feedback[-1] - RUN_LEAD))
    if time[ahead] <= settle:
        raise BenchError(f"lock search point {index}: no feedback edge {RUN_LEAD * 1e9:g} ns after the "
                         f"first {settle * 1e9:g} ns")
    inside = (time >= figures["first_edge"]) & (time <= figures["last_edge"])
    return {
        "vctrl": vtune,
        "vtune_mean": float(np.mean(wave["v(xtraclk.vtune)"][inside])),
        **{name: figures[name] for name in ("frequency", "error_ppm", "uncertainty_ppm", "drift_ppm", "bound_ppm")},
        "first_feedback": float(following - time[taken]),
        "snapshot": snapshot(wave, taken),
        "run_feedback": float(feedback[-1] - time[ahead]),
        "run_snapshot": snapshot(wave, ahead),
        "edge": feedback_edge(wave, vdd, index),
        "cpu": cpu,
    }


def lock_search(env, models, band, code, guess, slope, first=None):
    """Newton search of the filter voltage at which the transistor ring, with every load it
    has in the loop, runs at TARGET_HZ within LOCK_TOLERANCE, from the lock voltage of the
    prelim's curve. The bound of a point is its offset plus twice the standard error of its
    period. Each step aims at the frequency that the ring will reach if it drifts on as it
    did over the last window, and takes its slope from the latest point at least 1 mV away,
    or from the curve's gain until there is one, since a slow drift of the ring can swamp
    the change of a small step. `first`, a Future, gets the first point as soon as it is
    measured."""
    points = []
    voltage = guess
    previous = None
    for index in range(SEARCH_POINTS):
        point = search_point(env, models, band, code, voltage, index, previous)
        points.append(point)
        previous = point["snapshot"]
        if first is not None and index == 0:
            first.set_result(point)
        print(f"lock search {index}: vctrl {voltage:.6f} V, {point['error_ppm']:+.1f} ppm "
              f"(+/- {point['uncertainty_ppm']:.1f}, {point['drift_ppm']:+.1f} over the window), "
              f"{point['cpu']:.0f} s", file=sys.stderr)
        if point["bound_ppm"] < 0.5e6 * LOCK_TOLERANCE:
            break
        # a ring that still drifts over twice the tolerance after a chained point will not
        # settle within the points left, so the search ends and reports the drift
        if index >= 1 and abs(point["drift_ppm"]) > 2e6 * LOCK_TOLERANCE:
            break
        voltage = lock_figures.newton_voltage(points, slope, TARGET_HZ, 0.0, env["vdd"])
    best = min(points, key=lambda point: point["bound_ppm"])
    best["found"] = lock_figures.found(best, LOCK_TOLERANCE)
    return best, points


def feedback_edge(wave, vdd, index):
    """Crossings of the divider's rising output edges in a search point's run, every block on
    transistors in the open loop with the PFD as its load, as the settling run's oscillator
    is to copy them."""
    try:
        shape = measure.rising_edge_shape(wave["time"], wave["v(fb)"], vdd, after=3e-9, edges=2)
    except ValueError as error:
        raise BenchError(f"lock search point {index}, feedback edge: {error}") from None
    return [float(offset) for offset in shape]


# the slow states that the static phase error run takes from the settling run, besides the filter
STATE_PARTS = ("xtraclk.xpump.", "xtraclk.xbias.")
STATE_NODES = {"xtraclk.vrep", "xtraclk.ibias_pump", "xtraclk.ibias_ring"}


def state_nodes(names):
    nodes = sorted(name[2:-1] for name in names if name.startswith("v(") and name.endswith(")")
                   and "#" not in name and (name[2:-1] in STATE_NODES or name[2:-1].startswith(STATE_PARTS)))
    if "xtraclk.vrep" not in nodes or not any(node.startswith("xtraclk.xpump.") for node in nodes):
        raise BenchError("the settling run's deck has no pump nodes to carry into the static phase error run")
    return nodes


def settle_plan(values):
    """Cycles of the settling run, fixed before it starts: the linear loop with the prelim's
    pump current through the PFD, R1, C1 and the ring's gain at its lock voltage, started
    from the preset's frequency error with the feedback PRESET_LATE late, until two
    ten-cycle means agree within SETTLE_DRIFT. With the pump's dc current and the gain at
    the preset, the plan left the settling run at ss 7 ps from settled."""
    gain = values["lock_gain"]
    offset = (values["preset_hz"] / TARGET_HZ - 1) / gain
    errors = measure.linear_loop_errors(PRESET_LATE, SETTLE_MAX_CYCLES, PERIOD, values["pfd_current"],
                                        values["resistance"], values["capacitance"], gain,
                                        SHUNT_CAPACITANCE, offset=offset)
    try:
        return measure.settling_cycles(errors, SETTLE_DRIFT)
    except ValueError as error:
        raise BenchError(f"settling plan: the linear loop from {offset * 1e3:.1f} mV off lock: {error}") from None


def settling_run(env, models, band, code, values, edge, cycles):
    """Loop from the preset: the filter at the ladder's mid tap, pump code N, the searched
    band and the reference PRESET_LATE ahead of the feedback. The oscillator and divider
    are one phase integrator that follows the ring's measured curve at that band, with the
    feedback edge of the transistor divider, so it starts off frequency and acquires.
    The window comparator, whose outputs drive nothing in this deck and which took almost half
    of the run's CPU, is its stand-in here. Its clock load stays on the receiver, and the
    static phase error run has it on transistors again."""
    vdd = env["vdd"]
    vmid = preset_voltage(vdd)
    oscillator = {"curve": values["curve"], "edge": edge}
    models = models | {"window_comparator"}
    free, _ = loop_run(env, models, band, code, filter_state(vmid), 1.0, 30e-9, "settle_free", None, oscillator)
    nodes = state_nodes(free)
    start = reference_start(first_feedback(free, vdd), PRESET_LATE, values["delay"])
    stop = first_feedback(free, vdd) - PRESET_LATE + (cycles - 1) * PERIOD + 3e-9
    vectors = ["v(ref)", "v(fb)", *(f"v({node})" for node in FILTER_NODES.values()), *(f"v({node})" for node in nodes)]
    # some hundred vectors over every point of the run, which as text took 730 MB at ss and
    # 13 s of CPU to read
    wave, cpu = loop_run(env, models, band, code, filter_state(vmid), start, stop, "settle", vectors, oscillator,
                         raw=True)
    reference, feedback, times, errors = edges_and_errors(wave, vdd)
    np.savetxt(env["folder"] / "settle_edges.txt", np.column_stack((times, errors)), header="reference_s error_s")
    if len(errors) < cycles - 1:
        raise BenchError(f"settling run: {len(errors)} comparisons in {cycles} cycles; the loop slipped cycles")
    # state just ahead of the last comparison, the filter relative to the curve's lock voltage
    before = times[-1] - 0.5e-9
    offsets = {name: float(np.interp(before, wave["time"], wave[f"v({node})"])) - values["lock_vtune"]
               for name, node in FILTER_NODES.items()}
    state = {node: float(np.interp(before, wave["time"], wave[f"v({node})"])) for node in nodes}
    locked_from = measure.lock_cycle(times, errors, feedback, PERIOD)
    return {
        "cpu": cpu,
        "edge": edge,
        "cycles": cycles,
        "length": float(wave["time"][-1]),
        "start_error_pct": 100 * (values["preset_hz"] / TARGET_HZ - 1),
        "first_error": float(errors[0]),
        "lock_time": None if locked_from is None else float(times[locked_from] - times[0]),
        "locked": measure.is_locked(reference, feedback, PERIOD),
        "error": measure.static_phase_error(reference, feedback, PERIOD),
        "magnitude": measure.phase_error_magnitude(reference, feedback, PERIOD),
        "drift": measure.mean_drift(errors[-20:]),
        "final_error": float(np.mean(errors[-10:])),
        "offsets": offsets,
        "state": state,
    }


def pump_directions(wave, times, errors):
    """Change of vctrl across each comparison, from just before the earlier edge to 1 ns
    after the later one, when the pump pulse is over."""
    vctrl = wave["v(xtraclk.vctrl)"]
    steps = []
    for reference, error in zip(times, errors):
        before = np.interp(reference + min(error, 0.0) - 0.2e-9, wave["time"], vctrl)
        after = np.interp(reference + max(error, 0.0) + 1e-9, wave["time"], vctrl)
        steps.append(after - before)
    return np.array(steps)


def step_run(env, models, band, code, lock, delay):
    """Every block on transistors from the lock voltage, feedback FEEDBACK_LATE late."""
    vdd = env["vdd"]
    start = reference_start(lock["run_feedback"], FEEDBACK_LATE, delay)
    stop = lock["run_feedback"] + (STEP_CYCLES - 1) * PERIOD + 3e-9
    wave, cpu = loop_run(env, models, band, code, filter_state(lock["vctrl"]), start, stop, "step",
                         ["v(ref)", "v(fb)", "v(ck0)", "v(xtraclk.vctrl)"], snapshot=lock["run_snapshot"])
    reference, feedback, times, errors = edges_and_errors(wave, vdd)
    if len(errors) < STEP_CYCLES:
        raise BenchError(f"step run: {len(errors)} comparisons, {STEP_CYCLES} needed")
    times, errors = times[:STEP_CYCLES], errors[:STEP_CYCLES]
    np.savetxt(env["folder"] / "step_edges.txt", np.column_stack((times, errors)), header="reference_s error_s")

    clock = measure.crossings(wave["time"], wave["v(ck0)"], vdd / 2)
    counted = feedback[feedback > times[0] - PERIOD / 2]
    counts = [int(np.count_nonzero((clock > early) & (clock <= late))) for early, late in zip(counted, counted[1:])]

    steps = pump_directions(wave, times, errors)
    return {
        "cpu": cpu,
        "errors": errors,
        "counts": counts,
        "count_ok": len(counts) >= STEP_CYCLES - 1 and all(count == RATIO for count in counts),
        "first_step": float(steps[0]),
        **loop_verdict.corrections(errors, steps),
    }


def spe_run(env, models, band, code, lock, delay, settle, fitted):
    """Every block on transistors from the settling run's filter, pump and bias state and
    phase offset, the filter and replica node moved from the curve's lock voltage to the
    searched one, and the ring, buffers and divider from the search's snapshot."""
    vdd = env["vdd"]
    shift = lock["vctrl"] - fitted
    state = {name: fitted + offset + shift for name, offset in settle["offsets"].items()}
    carried = {**lock["run_snapshot"], **settle["state"]}
    carried["xtraclk.vrep"] += shift
    start = reference_start(lock["run_feedback"], settle["final_error"], delay)
    stop = lock["run_feedback"] + SPE_CYCLES * PERIOD + 3e-9
    wave, cpu = loop_run(env, models, band, code, state, start, stop, "spe",
                         ["v(ref)", "v(fb)", "v(xtraclk.vctrl)", "i(vdd)"], snapshot=carried)
    reference, feedback, times, errors = edges_and_errors(wave, vdd)
    if len(errors) < SPE_CYCLES:
        raise BenchError(f"static phase error run: {len(errors)} comparisons, {SPE_CYCLES} needed")
    np.savetxt(env["folder"] / "spe_edges.txt", np.column_stack((times, errors)), header="reference_s error_s")
    times, errors = times[:SPE_CYCLES], errors[:SPE_CYCLES]
    judged_reference = reference[(reference >= times[0]) & (reference <= times[-1])]
    judged_feedback = feedback[feedback >= times[0] - PERIOD / 2][:SPE_CYCLES + 1]
    end = times[-1] + errors[-1] + 1e-9
    return {
        "cpu": cpu,
        "start_error": settle["final_error"],
        "first_error": float(errors[0]),
        "error": float(np.mean(errors[-10:])),
        "drift": measure.mean_drift(errors),
        "locked": (len(judged_feedback) == SPE_CYCLES + 1
                   and measure.is_locked(judged_reference, judged_feedback, PERIOD, cycles=SPE_CYCLES)),
        "power": -measure.average_power(wave["time"], wave["i(vdd)"], vdd, end - 10 * PERIOD, end),
    }


def model_fit(env):
    """The loop model's own fit to the cells at this corner, in its own folder, or None with
    the reason when it fails."""
    from traclk.block_fit import block_fit

    folder = env["folder"] / "model"
    folder.mkdir(exist_ok=True)
    began = time.monotonic()
    # a failure of the model fails the step run and lock, but must not void the transistor
    # figures of the same bench
    try:
        fit, _, _ = block_fit({**env, "folder": folder})
    except Exception as failure:
        return {"fit": None, "reason": f"the loop model failed ({type(failure).__name__}: {failure})",
                "wall": time.monotonic() - began}
    return {"fit": fit, "reason": "", "wall": time.monotonic() - began}


def model_response(env, band, fitted):
    """Phase errors of the loop model from the same start as the step run, or None with the
    reason when the model fails."""
    from traclk import model_loop

    if fitted["fit"] is None:
        return {"errors": None, "reason": fitted["reason"], "wall": fitted["wall"]}
    began = time.monotonic()
    try:
        errors = model_loop.step_response(fitted["fit"], env["folder"] / "model", band, RATIO,
                                          offset=FEEDBACK_LATE, cycles=STEP_CYCLES)
    except Exception as failure:
        return {"errors": None, "reason": f"the loop model failed ({type(failure).__name__}: {failure})",
                "wall": fitted["wall"] + time.monotonic() - began}
    return {"errors": np.asarray(errors), "reason": "", "wall": fitted["wall"] + time.monotonic() - began}


def save(env, name, values):
    (env["folder"] / f"{name}.json").write_text(json.dumps(values, indent=1, default=float))


def load(env, name):
    path = env["folder"] / f"{name}.json"
    if not path.is_file():
        raise BenchError(f"{path} is missing: run --part {name} first in the same folder")
    return json.loads(path.read_text())


def figure(name, value, digits=2):
    print(f"{name} = {value:.{digits}f}")


def pfd_current(env, models, fitted=None):
    """The pump's current through the PFD at code N: the charge per second of offset that
    the model's fit measures at code 16, scaled to N. It is taken from the fit in `fitted`
    when that has one, and measured with the fit's own run otherwise."""
    from traclk import block_fit

    if models & {"pfd", "charge_pump", "bias"}:
        raise BenchError("the pump's gain through the PFD needs the pfd, pump and bias on transistors")
    if fitted is not None and fitted["fit"] is not None:
        return fitted["fit"]["pump"]["gain"] * RATIO / fitted["fit"]["pump"]["code"]
    folder = env["folder"] / "pump_gain"
    folder.mkdir(exist_ok=True)
    try:
        return block_fit.pump_gain({**env, "folder": folder}) * RATIO / block_fit.PUMP_CODES[-1]
    except block_fit.BlockFitError as error:
        raise BenchError(str(error)) from None


def prelim(env, models, pool, gain=True):
    """Band, ring curve, pump and filter figures and the receiver's delay, and the pump's
    gain through the PFD unless `gain` is false, when the model's fit gives it."""
    code = RATIO
    gain_job = pool.submit(pfd_current, env, models) if gain else None
    band, at_preset = preset_band(env, models)
    curve_job = pool.submit(ring_curve, env, models, band, at_preset)
    pump_job = pool.submit(pump_measurement, env, models, code)
    curve, gain, slope, lock = curve_job.result()
    current, resistance, capacitance = pump_job.result()
    delay = receiver_delay(env, models, band, code, lock, {"curve": curve})
    return {"band": band, "code": code, "curve": curve, "preset_hz": at_preset, "gain": gain, "slope": slope,
            "lock_vtune": lock, "lock_gain": curve_gain(curve, lock), "current": abs(current),
            "pfd_current": gain_job.result() if gain_job else None, "resistance": resistance,
            "capacitance": capacitance, "delay": delay}


def linear_model(values):
    def errors(step, cycles):
        return measure.linear_loop_errors(step, cycles, PERIOD, values["current"], values["resistance"],
                                          values["capacitance"], values["gain"], SHUNT_CAPACITANCE)
    return errors


def print_prelim(values):
    print(f"ratio = {RATIO}")
    figure("step_ps", STEP * 1e12, 1)
    print(f"preset_band = {values['band']}")
    figure("preset_vctrl_v", preset_voltage(values["vdd"]), 4)
    figure("preset_error_pct", 100 * (values["preset_hz"] / TARGET_HZ - 1), 3)
    figure("curve_lock_vtune_v", values["lock_vtune"], 4)
    for tune, frequency in values["curve"]:
        print(f"ring at {tune:.4f} V: {frequency / 1e6:.3f} MHz")
    figure("kvco_frac_per_v", values["gain"], 4)
    figure("lock_kvco_frac_per_v", values["lock_gain"], 4)
    figure("pump_ua", values["current"] * 1e6, 3)
    figure("pump_pfd_ua", values["pfd_current"] * 1e6, 3)
    figure("r1_kohm", values["resistance"] / 1e3, 3)
    figure("c1_pf", values["capacitance"] * 1e12, 3)
    figure("loop_product", values["current"] / values["code"] * values["resistance"] * values["gain"], 5)
    figure("receiver_delay_ps", values["delay"] * 1e12, 1)


def print_search(lock, points):
    figure("lock_vctrl_v", lock["vctrl"], 6)
    figure("lock_error_ppm", lock["error_ppm"], 1)
    figure("lock_drift_ppm", lock["drift_ppm"], 1)
    figure("lock_uncertainty_ppm", lock["uncertainty_ppm"], 1)
    figure("lock_bound_ppm", lock["bound_ppm"], 1)
    print(f"lock_found = {int(lock['found'])}")
    print(f"lock_points = {len(points)}")
    if not lock["found"]:
        print(f"the lock search ended {lock['bound_ppm']:.1f} ppm from {TARGET_HZ / 1e6:g} MHz at worst, with "
              f"the ring moving {lock['drift_ppm']:.1f} ppm over the window, against {LOCK_TOLERANCE * 1e6:g} ppm "
              "allowed for each, so the transistor runs do not start in lock")
    figure("search_cpu_s", sum(point["cpu"] for point in points), 1)


def print_settle(settle):
    edge = dict(zip(measure.EDGE_LEVELS, settle["edge"]))
    figure("feedback_rise_ps", (edge[0.9] - edge[0.1]) * 1e12, 1)
    for level, offset in edge.items():
        figure(f"feedback_{round(100 * level)}_ps", offset * 1e12, 1)
    figure("settle_cpu_s", settle["cpu"], 1)
    print(f"settle_cycles = {settle['cycles']}")
    figure("settle_us", settle["length"] * 1e6, 2)
    figure("settle_start_error_pct", settle["start_error_pct"], 3)
    figure("settle_first_error_ps", settle["first_error"] * 1e12, 1)
    if settle["lock_time"] is None:
        print("the settling run is not in lock at its last cycle")
    else:
        figure("settle_lock_us", settle["lock_time"] * 1e6, 3)
    print(f"settle_locked = {int(settle['locked'])}")
    figure("settle_phase_error_signed_ps", settle["error"] * 1e12)
    figure("settle_phase_error_ps", settle["magnitude"] * 1e12)
    figure("settle_drift_ps", settle["drift"] * 1e12)


def print_step(step, model):
    figure("step_cpu_s", step["cpu"], 1)
    print(f"step_count_ok = {int(step['count_ok'])}")
    figure("step_first_error_ps", step["errors"][0] * 1e12, 1)
    figure("step_first_vctrl_mv", step["first_step"] * 1e3)
    print(f"step_up_ok = {int(step['up_ok'])}")
    print(f"step_early_edges = {step['early_edges']}")
    print(f"step_down_ok = {int(step['down_ok'])}")
    figure("step_min_error_ps", float(np.min(step["errors"])) * 1e12, 1)
    figure("step_last_error_ps", step["errors"][-1] * 1e12, 1)
    print(f"step_enveloped = {int(step['enveloped'])}")
    print(f"step envelope from the {step['reference']}")
    figure("linear_step_error_pct", measure.step_error_pct(step["linear"], step["errors"]), 1)
    print("linear_step_error_pct compares the step run with a linear loop of the measured pump current, "
          "R1, C1 and oscillator gain")
    if step["agreement"] is None:
        print(f"no step_error_pct, since {model['reason']}")
    else:
        # the model's own runs share this process, so its time is wall time
        figure("model_wall_s", model["wall"], 1)
        figure("model_first_error_ps", model["errors"][0] * 1e12, 1)
        figure("step_error_pct", step["agreement"], 1)


def print_spe(spe):
    figure("spe_cpu_s", spe["cpu"], 1)
    figure("spe_start_error_ps", spe["start_error"] * 1e12)
    figure("spe_first_error_ps", spe["first_error"] * 1e12)
    print(f"spe_locked = {int(spe['locked'])}")
    figure("spe_phase_error_signed_ps", spe["error"] * 1e12)
    figure("spe_drift_ps", spe["drift"] * 1e12)


def judge_and_print_step(step, model, values):
    loop_verdict.judge_step(step, model["errors"])
    step["linear"] = linear_model(values)(step["errors"][0], STEP_CYCLES)
    print_step(step, model)


def report(lock, settle, step, spe):
    result = loop_verdict.verdict(lock, settle, step, spe)
    for reason in result["reasons"]:
        print(f"not locked: {reason}")
    print(f"locked = {result['locked']}")
    figure("phase_error_ps", result["phase_error_ps"])
    figure("power_mw", result["power_mw"], 3)


def whole_bench(env, models):
    began = time.monotonic()
    # at most three ngspice runs at once: the model's fit beside the prelim's two, then the
    # search and step run, the settling and static phase error runs, and the model
    with ThreadPoolExecutor(max_workers=5) as pool:
        fit_job = pool.submit(model_fit, env)
        values = prelim(env, models, pool, gain=False)
        prelim_cpu = CPU["seconds"]
        band, code = values["band"], values["code"]
        values["vdd"] = env["vdd"]

        first = Future()
        search_job = pool.submit(lock_search, env, models, band, code, values["lock_vtune"], values["slope"], first)

        # the settling plan takes the pump's gain from the model's fit, which measures it
        # with the same run as the prelim would
        fitted = fit_job.result()
        values["pfd_current"] = pfd_current(env, models, fitted)
        print_prelim(values)
        cycles = settle_plan(values)
        sys.stdout.flush()

        def settle_after_first_point():
            try:
                point = first.result()
            except CancelledError:
                raise BenchError("the lock search failed before its first point") from None
            return settling_run(env, models, band, code, values, point["edge"], cycles)

        settle_job = pool.submit(settle_after_first_point)
        model_job = pool.submit(model_response, env, band, fitted)

        def after_search():
            lock, _ = search_job.result()
            return step_run(env, models, band, code, lock, values["delay"])

        step_job = pool.submit(after_search)
        try:
            lock, points = search_job.result()
        finally:
            first.cancel()
        settle = settle_job.result()
        spe_job = pool.submit(spe_run, env, models, band, code, lock, values["delay"], settle, values["lock_vtune"])
        step = step_job.result()
        model = model_job.result()
        spe = spe_job.result()

    figure("prelim_cpu_s", prelim_cpu, 1)
    print_search(lock, points)
    print_settle(settle)
    judge_and_print_step(step, model, values)
    print_spe(spe)
    report(lock, settle, step, spe)
    figure("wall_s", time.monotonic() - began, 0)
    # every ngspice run of the bench and of its model thread, and the bench's own Python
    figure("bench_cpu_s", ngspice.process_cpu(), 0)


def one_part(env, models, part):
    if part == "prelim":
        with ThreadPoolExecutor(max_workers=2) as pool:
            values = prelim(env, models, pool)
        values["vdd"] = env["vdd"]
        save(env, "prelim", values)
        print_prelim(values)
        return
    values = load(env, "prelim")
    band, code = values["band"], values["code"]
    if part == "search":
        lock, points = lock_search(env, models, band, code, values["lock_vtune"], values["slope"])
        save(env, "search", {"lock": lock, "points": points})
        print_search(lock, points)
    elif part == "settle":
        lock = load(env, "search")["points"][0]
        settle = settling_run(env, models, band, code, values, lock["edge"], settle_plan(values))
        save(env, "settle", settle)
        print_settle(settle)
    elif part == "step":
        lock = load(env, "search")["lock"]
        step = step_run(env, models, band, code, lock, values["delay"])
        judge_and_print_step(step, model_response(env, band, model_fit(env)), values)
    elif part == "spe":
        lock = load(env, "search")["lock"]
        spe = spe_run(env, models, band, code, lock, values["delay"], load(env, "settle"), values["lock_vtune"])
        print_spe(spe)
        figure("power_mw", spe["power"] * 1e3, 3)


def whole_loop(env, models, slice_ns):
    """The whole transistor loop from the preset, as the settling run starts, for as long as
    the settling run, or a slice of it for its points per ns."""
    vdd = env["vdd"]
    code = RATIO
    vmid = preset_voltage(vdd)
    with ThreadPoolExecutor(max_workers=2) as pool:
        values = prelim(env, models, pool)
    values["vdd"] = vdd
    band = values["band"]
    print_prelim(values)
    cycles = settle_plan(values)
    free, _ = loop_run(env, models, band, code, filter_state(vmid), 1.0, 60e-9, "free", ["v(fb)"])
    first = first_feedback(free, vdd)
    start = reference_start(first, PRESET_LATE, values["delay"])
    stop = first - PRESET_LATE + ((cycles - 1) * PERIOD if slice_ns is None else slice_ns * 1e-9) + 3e-9
    wave, cpu = loop_run(env, models, band, code, filter_state(vmid), start, stop, "loop",
                         ["v(ref)", "v(fb)", "v(xtraclk.vctrl)", "i(vdd)"])
    figure("loop_cpu_s", cpu, 1)
    if slice_ns is not None:
        figure("points_per_ns", np.count_nonzero(wave["time"] > first) / slice_ns, 1)
        return
    reference, feedback, times, errors = edges_and_errors(wave, vdd)
    np.savetxt(env["folder"] / "edges.txt", np.column_stack((times, errors)), header="reference_s error_s")
    end = times[-1] + errors[-1] + 1e-9
    locked_from = measure.lock_cycle(times, errors, feedback, PERIOD)
    print(f"cycles = {len(errors)}")
    figure("first_error_ps", errors[0] * 1e12, 1)
    if locked_from is not None:
        figure("lock_us", float(times[locked_from] - times[0]) * 1e6, 3)
    locked = measure.is_locked(reference, feedback, PERIOD)
    drift = measure.mean_drift(errors[-20:])
    print(f"locked = {int(locked)}")
    figure("phase_error_signed_ps", float(np.mean(errors[-10:])) * 1e12)
    figure("drift_ps", drift * 1e12)
    # the size of the last ten cycles' mean, on a locked and settled run only, as in the bench
    figure("phase_error_ps", abs(float(np.mean(errors[-10:]))) * 1e12
           if locked and abs(drift) <= loop_verdict.DRIFT_LIMIT else math.nan)
    figure("power_mw", -measure.average_power(wave["time"], wave["i(vdd)"], vdd, end - 10 * PERIOD, end) * 1e3, 3)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--models", default="", help="blocks replaced by behavioural stand-ins, comma separated")
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor loop from the preset for as long as the settling run")
    parser.add_argument("--slice", type=float, default=None,
                        help="run only this many ns of the whole loop and print points per ns")
    parser.add_argument("--part", choices=PARTS,
                        help="run one part alone, reading what earlier parts left in the run folder")
    options = parser.parse_args()
    models = {name for name in options.models.split(",") if name}
    unknown = models - set(BLOCKS)
    if unknown:
        raise BenchError(f"no behavioural stand-in for {', '.join(sorted(unknown))}")
    env = environment()
    configure(env["ratio"], env["step"])
    if options.full or options.slice is not None:
        whole_loop(env, models, options.slice)
    elif options.part:
        one_part(env, models, options.part)
    else:
        whole_bench(env, models)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"loop bench: {failure}", file=sys.stderr)
        sys.exit(1)
