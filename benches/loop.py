#!/usr/bin/env python3
"""Closed-loop bench of traclk at one corner.

The oscillator gain at the preset band and the pump current are measured first from the
cells. The whole transistor loop takes well over 30 minutes a corner, so by default two
runs serve in its place: a settling run of 2 us from preset band, code and vctrl with the
feedback 1 ns late, in which the oscillator and divider are one behavioural phase
integrator fitted to the oscillator measured here, and ten reference cycles with every
block on transistors, started in lock with the feedback 100 ps late. --full runs the whole
transistor loop for 2 us instead. Blocks named with --models are replaced by the
behavioural stand-ins of model/blocks.spice, which is how the loop was first closed.
"""

import argparse
import os
import subprocess
import sys
import resource
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk import measure  # noqa: E402
from traclk.waveform import read_wrdata  # noqa: E402

REFERENCE_HZ = 50e6
PERIOD = 1 / REFERENCE_HZ
RATIO = 16
TARGET_HZ = RATIO * REFERENCE_HZ
FEEDBACK_LATE = 1e-9
RUN_TIME = 2e-6
POWER_WINDOW = 200e-9
STEP = 20e-12
CHECK_LATE = 100e-12
CHECK_CYCLES = 10
LEAD_IN_DEGREES = 30
LEAD_IN = PERIOD * LEAD_IN_DEGREES / 360
SHUNT_CAPACITANCE = 0.5e-12
BLOCKS = ("receiver", "pfd", "charge_pump", "ring_vco", "phase_buffers", "divider", "bias", "window_comparator")


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def bits(value, width):
    return [(value >> position) & 1 for position in reversed(range(width))]


def levels(prefix, value, width, vdd):
    return [f"v{prefix}{width - 1 - index} {prefix}{width - 1 - index} 0 {bit * vdd}"
            for index, bit in enumerate(bits(value, width))]


def kit_inverter():
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    lines, inside = [], False
    for line in library.read_text().splitlines():
        if line.startswith(".subckt sky130_fd_sc_hd__inv_1 "):
            inside = True
        if inside:
            lines.append(line)
            if line.startswith(".ends"):
                return "\n".join(lines)
    raise BenchError(f"sky130_fd_sc_hd__inv_1 not found in {library}")


def phase_loads():
    lines = []
    for phase in range(8):
        lines.append(f"cload{phase} ck{phase} 0 50f")
        lines.append(f"xload{phase} ck{phase} 0 0 vdd vdd mux{phase} sky130_fd_sc_hd__inv_1")
    return lines


def cell(name, models):
    return f"{name}_model" if name in models else name


def oscillator_lines(env, models, band, vtune):
    """Ring, buffers and bias with the loads they see in the loop, vtune from a source."""
    vdd = env["vdd"]
    ring = cell("ring_vco", models)
    lines = [
        f"vdd vdd 0 {vdd}",
        # the bias runs from the operating point on, and the ring is enabled after it
        f"vbias_en bias_en 0 {vdd}",
        f"ven en 0 pwl(0 0 0.5n 0 0.6n {vdd})",
        f"vtune vtune 0 {vtune}",
        *levels("band", band, 4, vdd),
        f"xbias bias_en ibias_pump ibias_ring vdd 0 {cell('bias', models)}",
        f"xring vtune band3 band2 band1 band0 ibias_ring en r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 {ring}",
        f"xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 {cell('phase_buffers', models)}",
        "rpump ibias_pump 0 10k",
        *phase_loads(),
        # divider input on ck0, as in the loop
        "xdivin ck0 0 0 vdd vdd divin sky130_fd_sc_hd__inv_1",
    ]
    return lines


def top_level(models, oscillator=None):
    """spice/traclk.spice, with the named blocks swapped for their stand-ins, and with the
    ring, buffers and divider replaced by the fitted phase integrator when `oscillator`
    holds its frequency, slope and centre voltage."""
    text = (ROOT / "spice/traclk.spice").read_text()
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if oscillator and fields and fields[-1] in ("phase_buffers", "divider"):
            continue
        if oscillator and fields and fields[-1] == "ring_vco":
            frequency, slope, centre = oscillator
            line = (f"xoscillator vtune ring_en fb vdd vss oscillator_divider_model fcenter={frequency} "
                    f"kfrac={slope / frequency} vcenter={centre} ratio={RATIO}")
        elif fields and fields[0].lower().startswith("x") and fields[-1] in models:
            line = line.rstrip() + "_model"
        lines.append(line)
    return "\n".join(lines)


def ring_start(vdd, behavioural):
    """The transistor ring runs from the first time point with one edge in flight, so the
    feedback keeps its period from the first edge on. A behavioural oscillator is enabled
    after the operating point instead, since its phase would grow without bound in it."""
    if behavioural:
        return [f"ven ring_en 0 pwl(0 0 0.5n 0 0.6n {vdd})"]
    levels_by_node = {0: vdd, 5: 0, 2: vdd, 7: 0, 4: 0, 1: vdd, 6: 0, 3: vdd}
    return [f"ven ring_en 0 {vdd}",
            ".ic " + " ".join(f"v(xtraclk.r{node})={level}" for node, level in levels_by_node.items())]


def loop_lines(env, models, band, code, vctrl, start, oscillator=None):
    """The whole loop. The reference sine starts at `start`, LEAD_IN_DEGREES ahead of its
    rising zero crossing, so the receiver's output is low until then."""
    vdd = env["vdd"]
    return [
        top_level(models, oscillator),
        f"vdd vdd 0 {vdd}",
        f"vbias_en bias_en 0 {vdd}",
        *ring_start(vdd, behavioural=bool(oscillator) or "ring_vco" in models),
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
        f".ic v(xtraclk.vctrl)={vctrl} v(xtraclk.vtune)={vctrl} v(xtraclk.xfilter.zero)={vctrl}",
        # the PFD starts idle, since its latches can settle either way in the operating point,
        # and holding its outputs alone leaves a latch set behind them
        f".ic v(xtraclk.xpfd.set_up)=0 v(xtraclk.xpfd.set_dn)=0 v(xtraclk.xpfd.upn)={vdd} "
        f"v(xtraclk.xpfd.dnn)={vdd}",
        # the divider has no reset, so every 2/3 cell starts idle, as on its own bench
        ".ic " + " ".join(f"v(xtraclk.xdivider.xcell{index}.{node})={vdd}"
                          for index in range(4) for node in ("qan", "qbn", "mon")),
    ]


def write_deck(env, name, title, lines, analysis, vectors, models, behavioural=False):
    folder = env["folder"]
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    includes = [f".include {env['header']}", f".include {env['netlist']}"]
    if models or behavioural:
        includes.append(f".include {ROOT / 'model/blocks.spice'}")
    text = "\n".join([
        title,
        *includes,
        kit_inverter(),
        *lines,
        # a path to ground on every node, for the operating point of the divider's dynamic nodes
        ".options method=trap rshunt=1e12",
        f".save {' '.join(vectors)}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        analysis,
        f"wrdata {data} {' '.join(vectors)}",
        "rusage time",
        ".endc",
        ".end",
        "",
    ])
    deck.write_text(text)
    return deck, data


def run(deck, timeout):
    """Runs ngspice on a deck and returns the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name}: ngspice ran past {timeout} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    fatal = [line for line in output.splitlines()
             if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode != 0 or fatal:
        raise BenchError(f"{deck.name}: ngspice failed ({result.returncode}): {' | '.join(fatal[:3])}; "
                         f"see {deck.with_suffix('.log')}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def oscillator_frequency(env, models, band, vtune, tag):
    deck, data = write_deck(env, f"ring_{tag}", "ring at one band and vtune",
                            oscillator_lines(env, models, band, vtune), f"tran {STEP} 60n 0 {STEP}",
                            ["v(ck0)"], models)
    run(deck, 600)
    wave = read_wrdata(data)
    late = wave["time"] > 20e-9
    return measure.frequency(wave["time"][late], wave["v(ck0)"][late], env["vdd"] / 2)


def preset_band(env, models):
    """Binary search of the band at mid vtune, as calibration does: code 15 is the fastest."""
    vmid = 0.875 * env["vdd"] / 1.8
    band = 8
    for step in (4, 2, 1):
        band += step if oscillator_frequency(env, models, band, vmid, f"search{band}") < TARGET_HZ else -step
    low = oscillator_frequency(env, models, band, vmid, f"search{band}")
    other = band + 1 if low < TARGET_HZ else band - 1
    if 0 <= other <= 15:
        high = oscillator_frequency(env, models, other, vmid, f"search{other}")
        if abs(high - TARGET_HZ) < abs(low - TARGET_HZ):
            band = other
    return band


def oscillator_gain(env, models, band):
    """Fractional gain at mid vtune, and the slope and vtune at the target frequency."""
    vmid = 0.875 * env["vdd"] / 1.8
    delta = 0.05
    below = oscillator_frequency(env, models, band, vmid - delta, "gain_low")
    above = oscillator_frequency(env, models, band, vmid + delta, "gain_high")
    slope = (above - below) / (2 * delta)
    centre = (above + below) / 2
    if slope <= 0:
        raise BenchError(f"oscillator gain is not positive at band {band}: {below:.4g} to {above:.4g} Hz")
    return slope / centre, slope, vmid + (TARGET_HZ - centre) / slope


def pump_measurement(env, models, code):
    """Pump current into mid vctrl, and R1 from the step that current makes on the filter."""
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
    return current, intercept / abs(current) * (total / integrating) ** 2


def loop_run(env, models, band, code, vctrl, start, stop, name, vectors, oscillator=None):
    deck, data = write_deck(env, name, "traclk loop", loop_lines(env, models, band, code, vctrl, start, oscillator),
                            f"tran {STEP} {stop} 0 {STEP}", vectors, models, behavioural=bool(oscillator))
    cpu = run(deck, 4 * 3600)
    return read_wrdata(data), cpu


def start_time(env, models, band, code, vctrl, late, oscillator=None, tag=""):
    """Reference start that puts its first edge at the PFD `late` ahead of the first feedback edge.

    Until the first reference edge the loop runs as if the reference were absent, so the
    feedback edge comes from a run with no reference, and the receiver's delay from a short
    run with an early reference.
    """
    threshold = env["vdd"] / 2
    free, _ = loop_run(env, models, band, code, vctrl, 1.0, 60e-9, f"free{tag}", ["v(fb)"], oscillator)
    feedback = measure.crossings(free["time"], free["v(fb)"], threshold)
    feedback = feedback[feedback > 3e-9]
    if len(feedback) == 0:
        raise BenchError("no feedback edge from 3 to 60 ns with the reference held")
    early, _ = loop_run(env, models, band, code, vctrl, 2e-9, 12e-9, f"receiver_delay{tag}", ["v(ref)"],
                        oscillator)
    reference = measure.crossings(early["time"], early["v(ref)"], threshold)
    if len(reference) == 0:
        raise BenchError("no reference edge from the receiver within 10 ns of the sine's start")
    delay = reference[0] - 2e-9 - LEAD_IN
    start = feedback[0] - late - LEAD_IN - delay
    if start < 0.5e-9:
        raise BenchError(f"first feedback edge at {feedback[0] * 1e9:.2f} ns comes too early to lead it")
    return start, feedback[0]


def settling(wave, vdd):
    """Lock, static phase error and power of a run, over its last reference cycles."""
    threshold = vdd / 2
    end = wave["time"][-1]
    reference = measure.crossings(wave["time"], wave["v(ref)"], threshold)
    feedback = measure.crossings(wave["time"], wave["v(fb)"], threshold)
    times, errors = measure.pair_edges(reference, feedback, PERIOD)
    if len(errors) == 0:
        raise BenchError("no feedback edge near any reference edge")
    return {
        "first_error": errors[0],
        "locked": measure.is_locked(reference, feedback, PERIOD),
        "error": measure.static_phase_error(reference, feedback, PERIOD),
        "magnitude": measure.phase_error_magnitude(reference, feedback, PERIOD),
        "power": -measure.average_power(wave["time"], wave["i(vdd)"], vdd, end - POWER_WINDOW, end),
        "edges": np.column_stack((times, errors)),
    }


def transistor_check(wave, vdd, start):
    """Counts and correction of the ten cycles on transistors started in lock.

    Every feedback period from the first reference edge on must hold exactly RATIO
    oscillator cycles, and the first comparison, with the feedback late, must pump vctrl up.
    The error over the ten cycles also follows any small frequency offset of the preset
    vctrl, so it is printed but not judged."""
    threshold = vdd / 2
    reference = measure.crossings(wave["time"], wave["v(ref)"], threshold)
    feedback = measure.crossings(wave["time"], wave["v(fb)"], threshold)
    clock = measure.crossings(wave["time"], wave["v(ck0)"], threshold)
    first = reference[reference > start][0]
    counted = feedback[feedback > first - PERIOD / 2]
    counts = [int(np.count_nonzero((clock > early) & (clock <= late)))
              for early, late in zip(counted, counted[1:])]
    paired = feedback[feedback > first][0]
    before = np.interp(first - 0.2e-9, wave["time"], wave["v(xtraclk.vctrl)"])
    after = np.interp(paired + 1e-9, wave["time"], wave["v(xtraclk.vctrl)"])
    times, errors = measure.pair_edges(reference, feedback, PERIOD)
    return {
        "corrected": after > before,
        "last_error": errors[-1],
        "counts": counts,
        "count_ok": len(counts) >= CHECK_CYCLES - 2 and all(count == RATIO for count in counts),
        "step": after - before,
        "first_error": errors[0],
        "max_error": float(np.max(np.abs(errors))),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--models", default="", help="blocks replaced by behavioural stand-ins, comma separated")
    parser.add_argument("--full", action="store_true", help="run the whole transistor loop for 2 us")
    parser.add_argument("--slice", type=float, default=None,
                        help="run only this many ns of the whole loop and print points per ns")
    options = parser.parse_args()
    models = {name for name in options.models.split(",") if name}
    unknown = models - set(BLOCKS)
    if unknown:
        raise BenchError(f"no behavioural stand-in for {', '.join(sorted(unknown))}")
    env = environment()
    vdd = env["vdd"]
    code = RATIO

    band = preset_band(env, models)
    gain, slope, vctrl = oscillator_gain(env, models, band)
    pump_current, resistance = pump_measurement(env, models, code)
    unit = abs(pump_current) / code
    print(f"preset_band = {band}")
    print(f"preset_vctrl_v = {vctrl:.4f}")
    print(f"kvco_frac_per_v = {gain:.4f}")
    print(f"pump_ua = {abs(pump_current) * 1e6:.3f}")
    print(f"r1_kohm = {resistance / 1e3:.3f}")
    print(f"loop_product = {unit * resistance * gain:.5f}")

    if options.full or options.slice is not None:
        start, first_feedback = start_time(env, models, band, code, vctrl, FEEDBACK_LATE)
        stop = RUN_TIME if options.slice is None else first_feedback + options.slice * 1e-9
        wave, cpu = loop_run(env, models, band, code, vctrl, start, stop, "loop",
                             ["v(ref)", "v(fb)", "v(xtraclk.vctrl)", "i(vdd)"])
        print(f"loop_cpu_s = {cpu:.1f}")
        if options.slice is not None:
            inside = wave["time"] > first_feedback
            print(f"points_per_ns = {np.count_nonzero(inside) / options.slice:.1f}")
            return
        result = settling(wave, vdd)
        np.savetxt(env["folder"] / "edges.txt", result["edges"], header="reference_s error_s")
        print(f"first_error_ps = {result['first_error'] * 1e12:.1f}")
        print(f"locked = {int(result['locked'])}")
        print(f"phase_error_ps = {result['magnitude'] * 1e12:.2f}")
        print(f"phase_error_signed_ps = {result['error'] * 1e12:.2f}")
        print(f"power_mw = {result['power'] * 1e3:.3f}")
        return

    # settling run, oscillator and divider fitted to the measurement above
    oscillator = (TARGET_HZ, slope, vctrl)
    start, _ = start_time(env, models, band, code, vctrl, FEEDBACK_LATE, oscillator, "_settle")
    wave, cpu = loop_run(env, models, band, code, vctrl, start, RUN_TIME, "settle",
                         ["v(ref)", "v(fb)", "v(xtraclk.vctrl)", "i(vdd)"], oscillator)
    settle = settling(wave, vdd)
    np.savetxt(env["folder"] / "settle_edges.txt", settle["edges"], header="reference_s error_s")
    print(f"settle_cpu_s = {cpu:.1f}")
    print(f"settle_first_error_ps = {settle['first_error'] * 1e12:.1f}")
    print(f"settle_locked = {int(settle['locked'])}")
    print(f"settle_phase_error_signed_ps = {settle['error'] * 1e12:.2f}")

    # ten cycles with every block on transistors
    start, first_feedback = start_time(env, models, band, code, vctrl, CHECK_LATE, tag="_check")
    stop = first_feedback + CHECK_CYCLES * PERIOD
    wave, cpu = loop_run(env, models, band, code, vctrl, start, stop, "check",
                         ["v(ref)", "v(fb)", "v(ck0)", "v(xtraclk.vctrl)", "i(vdd)"])
    check = transistor_check(wave, vdd, start)
    end = wave["time"][-1]
    power = -measure.average_power(wave["time"], wave["i(vdd)"], vdd, end - 5 * PERIOD, end)
    print(f"check_cpu_s = {cpu:.1f}")
    print(f"check_count_ok = {int(check['count_ok'])}")
    print(f"check_first_error_ps = {check['first_error'] * 1e12:.1f}")
    print(f"check_step_mv = {check['step'] * 1e3:.2f}")
    print(f"check_last_error_ps = {check['last_error'] * 1e12:.1f}")
    print(f"check_max_error_ps = {check['max_error'] * 1e12:.1f}")
    print(f"check_corrected = {int(check['corrected'])}")

    print(f"locked = {int(settle['locked'] and check['count_ok'] and check['corrected'])}")
    print(f"phase_error_ps = {settle['magnitude'] * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError) as failure:
        print(f"loop bench: {failure}", file=sys.stderr)
        sys.exit(1)
