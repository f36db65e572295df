"""Runs of the loop model: the linearised .ac deck, the phase-step response and the temperature ramp."""

import re
import resource
import subprocess
from pathlib import Path

import numpy as np

from traclk import fit as fitting
from traclk import measure
from traclk.waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model/ring_divider.va", ROOT / "model/reference_clock.va")
SUBCIRCUITS = ROOT / "model/loop_model.spice"
PERIOD = 1 / fitting.REFERENCE_HZ
REFERENCE_START = 5e-9
RATIOS = range(12, 17)
SETTLE = 6e-6
RAMP = 100e-6
HOLD = 4e-6


class ModelError(RuntimeError):
    pass


def compile_models(folder):
    """The Verilog-A modules compiled into the run folder, once."""
    folder = Path(folder)
    targets = []
    for source in SOURCES:
        target = folder / source.with_suffix(".osdi").name
        if not target.exists():
            try:
                result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True,
                                        text=True, timeout=300)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise ModelError(f"openvaf could not run: {error}") from None
            if result.returncode != 0 or not target.exists():
                raise ModelError(f"openvaf failed on {source}: {(result.stdout + result.stderr).strip()[-400:]}")
        targets.append(target)
    return targets


def run(deck, timeout=1800):
    """Runs ngspice on a deck and returns its output and the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck.name}: ngspice ran past {timeout} s") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(output)
    fatal = [line for line in output.splitlines()
             if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode != 0 or fatal:
        raise ModelError(f"{deck.name}: ngspice failed ({result.returncode}): {' | '.join(fatal[:3])}; "
                         f"see {deck.with_suffix('.log')}")
    return output, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def model_card(fit, phase0=0.0):
    ring = fit["ring"]
    values = {"vdd": fit["vdd"], "fref": fitting.REFERENCE_HZ, "phase0": phase0,
              **{f"fband{band}": hz for band, hz in enumerate(ring["fband"])},
              **{key: ring[key] for key in fitting.RING_KEYS if key != "fband"},
              "fraction_floor": fitting.FRACTION_FLOOR}
    text = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    return (f".model ring_divider_fit ring_divider {text}\n"
            f".model reference_fit reference_clock vdd={fit['vdd']} fref={fitting.REFERENCE_HZ} "
            f"first_edge={REFERENCE_START}")


def bit_sources(prefix, value, width, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in reversed(range(width))]


def loop_lines(fit, band, ratio, code, vctrl, zero, vtune, temperature, detune=0.0):
    """The model loop driven from fixed control levels. The reference comes from reference_clock,
    since the bridge can miss the breakpoints of a fast pulse source by tens of picoseconds."""
    vdd = fit["vdd"]
    loop = fit["loop"]
    instance = " ".join(f"{key}={loop[key]:.8g}" for key in fitting.LOOP_KEYS)
    return [
        f".param vdd={vdd}",
        f".include {SUBCIRCUITS}",
        f"vdd vdd 0 {vdd}",
        "nref ref reference_fit",
        f"vbias_en bias_en 0 {vdd}",
        f"vring_en ring_en 0 {vdd}",
        "vpreset preset 0 0",
        f"vmode mode 0 {vdd}",
        *bit_sources("band", band, 4, vdd),
        *bit_sources("code", code, 5, vdd),
        *bit_sources("ratio", ratio, 5, vdd),
        f"vtemp temp 0 {temperature}",
        f"vdetune detune 0 {detune}",
        "xloop ref bias_en ring_en preset mode band3 band2 band1 band0 code4 code3 code2 code1 code0",
        f"+ ratio4 ratio3 ratio2 ratio1 ratio0 temp detune fb lo hi vctrl vtune vdd 0 model_loop {instance}",
        f".ic v(vctrl)={vctrl} v(xloop.xfilter.zero)={zero} v(vtune)={vtune}",
        ".options method=trap rshunt=1e12",
    ]


def transient(fit, folder, name, lines, phase0, stop, vectors, step=1e-9):
    folder = Path(folder)
    compiled = compile_models(folder)
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    data.unlink(missing_ok=True)
    deck.write_text("\n".join([
        "traclk loop model",
        model_card(fit, phase0),
        *lines,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        *(f"pre_osdi {path}" for path in compiled),
        f"tran {step} {stop} 0 {step}",
        f"wrdata {data} {' '.join(vectors)}",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]))
    _, cpu = run(deck)
    return read_wrdata(data), cpu


def first_phase(fit, band, ratio, vtune, temperature, first_edge):
    """phase0 that puts the first rising feedback edge at first_edge, at the starting rate."""
    rate = fitting.ring_frequency(fit["ring"], band, vtune, temperature) / ratio
    return float(1 - rate * first_edge)


def edge_errors(wave, vdd):
    threshold = vdd / 2
    reference = measure.crossings(wave["time"], wave["v(ref)"], threshold)
    feedback = measure.crossings(wave["time"], wave["v(fb)"], threshold)
    return reference, feedback


def step_response(fit, folder, band, ratio=16, vctrl=None, zero=None, vtune=None, offset=1e-9, cycles=20,
                  code=None, temperature=None, name="step"):
    """Phase errors (feedback minus reference edge, seconds) of the first `cycles` reference
    cycles of the model loop started at the given filter voltages, with its first feedback
    edge `offset` after its first reference edge; element 0 is that first pair.

    vctrl defaults to the model's own lock voltage for band and ratio, zero and vtune to
    vctrl, code to ratio and temperature to the fit's corner temperature."""
    fitting.check_fit(fit)
    vdd = fit["vdd"]
    temperature = fit["temp"] if temperature is None else temperature
    if vctrl is None:
        vctrl = fitting.lock_vtune(fit["ring"], band, ratio, temperature, vdd)
    zero = vctrl if zero is None else zero
    vtune = vctrl if vtune is None else vtune
    code = ratio if code is None else code
    lines = loop_lines(fit, band, ratio, code, vctrl, zero, vtune, temperature)
    target = REFERENCE_START + offset
    if target <= 0:
        raise ModelError(f"an offset of {offset * 1e9:.2f} ns puts the first feedback edge before the run starts")
    stop = REFERENCE_START + (cycles + 0.5) * PERIOD
    phase0 = first_phase(fit, band, ratio, vtune, temperature, target)

    # the pump moves vtune before a late first edge, so phase0 is corrected once from a first run
    for attempt in range(2):
        wave, _ = transient(fit, folder, name, lines, phase0, stop, ["v(ref)", "v(fb)", "v(vctrl)"])
        reference, feedback = edge_errors(wave, vdd)
        feedback = feedback[feedback > 0.1e-9]
        if len(reference) < cycles or len(feedback) == 0:
            raise ModelError(f"{name}: {len(reference)} reference and {len(feedback)} feedback edges "
                             f"in {stop * 1e9:.0f} ns")
        miss = feedback[0] - target
        if abs(miss) < 0.2e-12:
            break
        phase0 += miss * fitting.ring_frequency(fit["ring"], band, vtune, temperature) / ratio
    errors = []
    for edge in reference[:cycles]:
        nearest = feedback[np.argmin(np.abs(feedback - edge))]
        if abs(nearest - edge) >= PERIOD / 2:
            raise ModelError(f"{name}: no feedback edge within half a period of the reference edge at "
                             f"{edge * 1e9:.2f} ns")
        errors.append(nearest - edge)
    return np.array(errors)


def ramp(fit, folder, ratio, cold_to_hot, band=None, cold=-40.0, hot=105.0, settle=SETTLE, duration=RAMP):
    """Calibrates at one temperature end, locks for `settle`, and ramps to the other over `duration`.

    The band is the one the logic's search would choose at the start temperature. Returns
    the band, the vctrl extremes and margin to the control range over the ramp, and whether
    the loop held lock with no band change."""
    fitting.check_fit(fit)
    vdd = fit["vdd"]
    scale = fitting.scale(vdd)
    start, end = (cold, hot) if cold_to_hot else (hot, cold)
    if band is None:
        band = fitting.search_band(fit["ring"], ratio, start, vdd)
    vmid = fitting.VCENTER * scale
    lines = loop_lines(fit, band, ratio, ratio, vmid, vmid, vmid, start)
    ramp_start = settle
    ramp_end = settle + duration
    stop = ramp_end + HOLD
    lines = [line if not line.startswith("vtemp ") else
             f"vtemp temp 0 pwl(0 {start} {ramp_start} {start} {ramp_end} {end} {stop} {end})" for line in lines]
    phase0 = first_phase(fit, band, ratio, vmid, start, REFERENCE_START + PERIOD / 4)
    name = f"ramp_n{ratio}_{'up' if cold_to_hot else 'down'}"
    vectors = ["v(ref)", "v(fb)", "v(vctrl)", "v(band3)", "v(band2)", "v(band1)", "v(band0)"]
    wave, cpu = transient(fit, folder, name, lines, phase0, stop, vectors)
    (Path(folder) / f"{name}.txt").unlink()

    reference, feedback = edge_errors(wave, vdd)
    before = reference[reference < ramp_start]
    settled = measure.is_locked(before, feedback[feedback < ramp_start + PERIOD / 2], PERIOD)
    during = reference[(reference >= ramp_start) & (reference < stop - PERIOD)]
    slipped = False
    worst_error = 0.0
    for edge in during:
        nearest = np.min(np.abs(feedback - edge))
        worst_error = max(worst_error, nearest)
        slipped |= nearest > PERIOD / 4
    window = wave["time"] >= ramp_start
    vctrl = wave["v(vctrl)"][window]
    low, high = fitting.VLOW * scale, fitting.VHIGH * scale
    margin = min(high - vctrl.max(), vctrl.min() - low)
    bands = np.column_stack([wave[f"v(band{bit})"][window] > vdd / 2 for bit in (3, 2, 1, 0)])
    band_changed = bool(np.any(bands != bands[0]))
    return {
        "band": band, "start": start, "end": end, "settled": bool(settled), "slipped": bool(slipped),
        "worst_error_ps": worst_error * 1e12, "vctrl_min": float(vctrl.min()), "vctrl_max": float(vctrl.max()),
        "margin_v": float(margin), "band_changed": band_changed, "cpu_s": cpu,
        "held": bool(settled and not slipped and margin > 0 and not band_changed),
    }


def ac_values(fit, ratio, temperature=None):
    """Pump current, oscillator gain and filter of the linearised loop at one ratio, with the
    band that the search chooses and the model's lock voltage in it."""
    vdd = fit["vdd"]
    temperature = fit["temp"] if temperature is None else temperature
    band = fitting.search_band(fit["ring"], ratio, temperature, vdd)
    vtune = fitting.lock_vtune(fit["ring"], band, ratio, temperature, vdd)
    loop = fit["loop"]
    return {
        "band": band, "vtune": vtune, "icp": ratio * (loop["unit_up"] + loop["unit_down"]) / 2,
        "kvco": fitting.ring_gain(fit["ring"], band, vtune, temperature),
        **{key: loop[key] for key in ("r1", "c1", "c2", "r3", "c3")},
    }


def ac_deck_lines(values_by_ratio, delay=PERIOD / 2):
    """Open and closed linearised loops for each ratio, phases in reference cycles."""
    lines = []
    for ratio, values in values_by_ratio.items():
        for kind in ("open", "closed"):
            tag = f"{kind}{ratio}"
            source = f"vin_{tag} in_{tag} 0 dc 0 ac 1"
            error = (f"berr_{tag} err_{tag} 0 v = v(in_{tag})" if kind == "open"
                     else f"berr_{tag} err_{tag} 0 v = v(in_{tag}) - v(fb_{tag})")
            lines += [
                f"* {kind} loop, N = {ratio}",
                source,
                error,
                f"gpump_{tag} 0 ctl_{tag} err_{tag} 0 {values['icp']:.8g}",
                f"r1_{tag} ctl_{tag} zero_{tag} {values['r1']:.8g}",
                f"c1_{tag} zero_{tag} 0 {values['c1']:.8g}",
                f"c2_{tag} ctl_{tag} 0 {values['c2']:.8g}",
                f"r3_{tag} ctl_{tag} tune_{tag} {values['r3']:.8g}",
                f"c3_{tag} tune_{tag} 0 {values['c3']:.8g}",
                f"rdc_{tag} ctl_{tag} 0 1e15",
                f"gvco_{tag} 0 osc_{tag} tune_{tag} 0 {values['kvco'] / ratio:.8g}",
                f"cosc_{tag} osc_{tag} 0 1",
                f"rosc_{tag} osc_{tag} 0 1e18",
                # half-period sampling delay as a matched ideal line, in this linear deck alone
                f"edrive_{tag} drive_{tag} 0 osc_{tag} 0 2",
                f"rsend_{tag} drive_{tag} send_{tag} 50",
                f"tline_{tag} send_{tag} 0 fb_{tag} 0 z0=50 td={delay:.8g}",
                f"rload_{tag} fb_{tag} 0 50",
            ]
    return lines


def ac_figures(fit, folder, ratios=RATIOS):
    """Unity-gain frequency, phase margin and -3 dB bandwidth for each ratio, from ngspice .ac."""
    folder = Path(folder)
    values = {ratio: ac_values(fit, ratio) for ratio in ratios}
    measures = []
    for ratio in ratios:
        measures += [
            f"meas ac ugf{ratio} when vdb(fb_open{ratio})=0 fall=1",
            f"meas ac phase{ratio} find vp(fb_open{ratio}) at=ugf{ratio}",
            f"meas ac bw{ratio} when vdb(osc_closed{ratio})=-3 fall=1",
        ]
    deck = folder / "loop_ac.sp"
    deck.write_text("\n".join([
        "linearised loop",
        *ac_deck_lines(values),
        ".control",
        "set num_threads=1",
        "ac dec 200 10k 1g",
        *measures,
        ".endc",
        ".end",
        "",
    ]))
    output, _ = run(deck, timeout=300)
    found = {}
    for name, value in re.findall(r"^(ugf\d+|phase\d+|bw\d+)\s*=\s*(\S+)", output, re.M):
        found[name] = float(value)
    results = {}
    for ratio in ratios:
        missing = [name for name in (f"ugf{ratio}", f"phase{ratio}", f"bw{ratio}") if name not in found]
        if missing:
            raise ModelError(f"loop_ac.sp printed no {', '.join(missing)}; see {deck.with_suffix('.log')}")
        phase = found[f"phase{ratio}"]
        if phase > 0:
            phase -= 2 * np.pi
        results[ratio] = {**values[ratio], "ugf_hz": found[f"ugf{ratio}"], "pm_deg": 180 + np.degrees(phase),
                          "bw_hz": found[f"bw{ratio}"]}
    return results
