"""Runs of the loop model: the linearised .ac deck, the phase-step response, the loop under the control
logic by d_cosim, and the temperature ramp with the logic in the loop."""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from traclk import fit as fitting
from traclk import measure, ngspice
from traclk.waveform import WaveformError, read_raw, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (ROOT / "model/ring_divider.va", ROOT / "model/reference_clock.va")
SUBCIRCUITS = ROOT / "model/loop_model.spice"
LOGIC = ROOT / "model/control_logic.spice"
RTL = ROOT / "rtl"
COSIM_TOP = "traclk_logic_cosim"
COSIM_IMAGE = "control_logic.vvp"
COSIM_LIBRARY = "control_logic.so"
VERILATOR_PREFIX = "Vlng"
PERIOD = 1 / fitting.REFERENCE_HZ
REFERENCE_START = 5e-9
RATIOS = range(12, 17)
RAMP_START = 44e-6
WINDOW_TIME = 128 * PERIOD
RAMP = 100e-6
HOLD = 4e-6
RAMP_STEP = 2e-9
# the ramps approach each ref and fb edge to 5 ps rather than the model's 1 ps, which takes an
# eighth off their time points; lock, band and the vctrl range do not resolve a few ps of edge
RAMP_EDGE_STEP = 5e-12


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
    log = deck.with_suffix(".log")

    with log.open("w") as handle:
        returncode, seconds = ngspice.run(deck, handle, timeout=timeout)
    output = log.read_text(errors="replace")
    if returncode < 0:
        raise ModelError(f"{deck.name}: ngspice ran past {timeout} s or was stopped ({returncode})")
    fatal = [line for line in output.splitlines()
             if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if returncode != 0 or fatal:
        raise ModelError(f"{deck.name}: ngspice failed ({returncode}): {' | '.join(fatal[:3])}; "
                         f"see {log}")
    return output, seconds


def model_card(fit, phase0=0.0, edge_step=None):
    ring = fit["ring"]
    values = {"vdd": fit["vdd"], "fref": fitting.REFERENCE_HZ, "phase0": phase0,
              **{f"fband{band}": hz for band, hz in enumerate(ring["fband"])},
              **{key: ring[key] for key in fitting.RING_KEYS if key != "fband"},
              "fraction_floor": fitting.FRACTION_FLOOR}
    edge = "" if edge_step is None else f" edge_step={edge_step:.6g}"
    text = " ".join(f"{key}={value:.10g}" for key, value in values.items())
    return (f".model ring_divider_fit ring_divider {text}{edge}\n"
            f".model reference_fit reference_clock vdd={fit['vdd']} fref={fitting.REFERENCE_HZ} "
            f"first_edge={REFERENCE_START}{edge}")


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


def ramp(fit, folder, ratio, cold_to_hot, cold=-40.0, hot=105.0, start=RAMP_START, duration=RAMP, band=None,
         name=None, step=RAMP_STEP, edge_step=RAMP_EDGE_STEP):
    """The logic calibrates the loop at one temperature end and locks, and the temperature
    then ramps to the other over `duration` from `start`. A band given is set by hand, which
    skips the search. Returns what the logic and the loop did from lock to the end, and
    whether the lock was held with no band change and vctrl inside the control range."""
    fitting.check_fit(fit)
    vdd = fit["vdd"]
    scale = fitting.scale(vdd)
    begin, end = (cold, hot) if cold_to_hot else (hot, cold)
    ramp_end = start + duration
    stop = ramp_end + HOLD
    name = name or f"ramp_n{ratio}_{'up' if cold_to_hot else 'down'}"
    writes = startup_writes(ratio, ENABLE if band is None else ENABLE | MANUAL, band)
    view, cpu = logic_transient(fit, folder, name, stop, step=step, verilator=True, edge_step=edge_step, writes=writes,
                                temperature=[(0, begin), (start, begin), (ramp_end, end), (stop, end)])

    time = view["time"]
    lock = first_high(time, view["locked"])
    settled = lock is not None and lock < start and bool(value_at(time, view["locked"], start))
    kept = held(time, view["locked"], start, stop) if settled else False
    since = lock if settled else start
    bands = codes_between(time, view["band"], since, stop)
    during = time >= start
    vctrl = view["vctrl"][during]
    low, high = fitting.VLOW * scale, fitting.VHIGH * scale
    margin = min(high - vctrl.max(), vctrl.min() - low)
    reference = measure.crossings(time, view["ref"], vdd / 2)
    feedback = measure.crossings(time, view["fb"], vdd / 2)
    reference = reference[(reference >= start) & (reference < stop - PERIOD)]
    worst = max((np.min(np.abs(feedback - edge)) for edge in reference), default=np.inf)
    at_lock = float(np.mean(view["vtune"][(time >= start - WINDOW_TIME) & (time < start)]))
    return {
        "band": bands[0], "start": begin, "end": end, "lock_us": None if lock is None else (lock - writes[-1][0]) * 1e6,
        "settled": bool(settled), "lock_held": bool(kept), "band_changed": len(bands) > 1,
        "vctrl_min": float(vctrl.min()), "vctrl_max": float(vctrl.max()), "margin_v": float(margin),
        "vtune_lock": at_lock, "drift_lo": bool(view["drift_lo"][during].any()),
        "drift_hi": bool(view["drift_hi"][during].any()), "worst_error_ps": float(worst * 1e12), "cpu_s": cpu,
        "drift_fit_pct": fitting.drift_pct(fit["ring"], bands[0], at_lock),
        "held": bool(settled and kept and len(bands) == 1 and margin > 0),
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


# the control logic in the loop

CTRL, NDIV, ICP, BAND, SETTLE_REGISTER, STATUS, STATE = range(7)
ENABLE, MANUAL, RELOCK = 1, 4, 8
TRACK_STATE, FAIL_STATE = 4, 6
CAUSE_DRIFT, CAUSE_STALL = 1, 2
RESET_RELEASE = 100e-9
FIRST_WRITE = 0.2e-6
WRITE_SPACING = 12 * PERIOD
WRITE_HIGH = 5 * PERIOD
WRITE_HOLD = 7 * PERIOD
EDGE = 100e-12
LOGIC_OUTPUTS = ("bias_en", "ring_en", "preset", "mode", "locked", "cal_fail", "ref_lost", "drift_lo", "drift_hi")


def compile_logic(folder):
    """The RTL's simulation image for d_cosim, built in the run folder that ngspice runs in."""
    folder = Path(folder)
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise ModelError(f"no SystemVerilog in {RTL}")
    command = ["iverilog", "-g2012", "-s", COSIM_TOP, "-o", COSIM_IMAGE, *sources]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ModelError(f"iverilog could not run: {error}") from None
    (folder / "cosim_build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not (folder / COSIM_IMAGE).is_file():
        raise ModelError(f"iverilog failed on the RTL: {(result.stdout + result.stderr).strip()[-400:]}")
    return folder / COSIM_IMAGE


def port_headers(text):
    """The port tables that ngspice's Verilator shim includes (inputs.h, outputs.h and inouts.h),
    from the top class header that Verilator writes. A port wider than 64 bits is refused."""
    tables = {"inputs": [], "outputs": [], "inouts": []}
    kinds = {"IN": "inputs", "OUT": "outputs", "INOUT": "inouts"}
    for kind, size, wide, name, msb, lsb in re.findall(r"\bVL_(INOUT|IN|OUT)(\d*)(W?)\(&(\w+),(\d+),(\d+)", text):
        if wide:
            raise ModelError(f"port {name} is wider than 64 bits, which the shim cannot take")
        tables[kinds[kind]].append(f"VL_DATA({size},{name},{msb},{lsb})")
    if not tables["inputs"] or not tables["outputs"]:
        raise ModelError("the Verilator header declares no input or no output port")
    return {kind: "".join(f"{line}\n" for line in lines) for kind, lines in tables.items()}


def compile_logic_library(folder):
    """The RTL built by Verilator into a shared library for d_cosim, in the run folder, as
    ngspice's vlnggen script builds it: Verilator, the port tables, the shim, a shared link."""
    folder = Path(folder).resolve()
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise ModelError(f"no SystemVerilog in {RTL}")
    ngspice_path = shutil.which("ngspice")
    shim = Path(ngspice_path).resolve().parents[1] / "share/ngspice/scripts/src" if ngspice_path else None
    if shim is None or not (shim / "verilator_shim.cpp").is_file():
        raise ModelError("ngspice's Verilator shim (share/ngspice/scripts/src/verilator_shim.cpp) is missing")
    build = folder / "control_logic_build"
    shutil.rmtree(build, ignore_errors=True)
    log = folder / "cosim_build.log"
    log.write_text("")
    verilator = ["verilator", "--Mdir", str(build), "--prefix", VERILATOR_PREFIX, "--top-module", COSIM_TOP,
                 "-Wno-fatal", "--CFLAGS", "-fpic", "--CFLAGS", f"-I{shim}", "--cc"]

    def tool(command):
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ModelError(f"{command[0]} could not run: {error}") from None
        with log.open("a") as handle:
            handle.write(f"$ {' '.join(command)}\n{result.stdout}{result.stderr}")
        if result.returncode != 0:
            raise ModelError(f"{command[0]} failed on the RTL: {(result.stdout + result.stderr).strip()[-400:]}")

    tool([*verilator, *sources])
    try:
        tables = port_headers((build / f"{VERILATOR_PREFIX}.h").read_text())
    except OSError as error:
        raise ModelError(f"Verilator wrote no top header: {error}") from None
    for kind, text in tables.items():
        (build / f"{kind}.h").write_text(text)
    tool([*verilator, "--build", "--exe", str(shim / "verilator_main.cpp"), str(shim / "verilator_shim.cpp"),
          *sources])
    objects = [build / name for name in ("verilator_shim.o", "verilated.o", "verilated_threads.o",
                                         f"{VERILATOR_PREFIX}__ALL.a")]
    tool(["g++", "--shared", *map(str, objects), "-pthread", "-o", COSIM_LIBRARY])
    if not (folder / COSIM_LIBRARY).is_file():
        raise ModelError(f"the link wrote no {COSIM_LIBRARY}")
    return folder / COSIM_LIBRARY


def verilator_logic(folder, library):
    """A copy of the control logic subcircuit in the run folder whose d_cosim runs the Verilator
    library in place of Icarus, with the same delay."""
    text = LOGIC.read_text()
    card = re.findall(r'^\.model rtl d_cosim\(simulation = "ivlng" .*delay = (\S+)\)$', text, re.M)
    if len(card) != 1:
        raise ModelError(f"{LOGIC} has no single Icarus model card for d_cosim")
    copy = Path(folder) / "control_logic_verilator.spice"
    copy.write_text(re.sub(r'^\.model rtl d_cosim\(.*$', f'.model rtl d_cosim(simulation = "{library}" '
                           f'delay = {card[0]})', text, flags=re.M))
    return copy


def startup_writes(ratio, control=ENABLE, band=None, code=None, at=FIRST_WRITE):
    """Register writes that set NDIV, ICP (N unless given) and, for a manual band, BAND, then CTRL."""
    writes = [(NDIV, ratio), (ICP, ratio if code is None else code)]
    if band is not None:
        writes.append((BAND, band))
    writes.append((CTRL, control))
    return [(at + index * WRITE_SPACING, address, data) for index, (address, data) in enumerate(writes)]


def pwl(points):
    """A pwl source from (time, value) steps, each taking EDGE from the previous value."""
    text = []
    value = points[0][1]
    text.append(f"0 {value:.6g}")
    for time, level in points[1:]:
        if level == value:
            continue
        text.append(f"{time:.10g} {value:.6g} {time + EDGE:.10g} {level:.6g}")
        value = level
    return f"pwl({' '.join(text)})"


def register_bus(writes, watches, vdd):
    """Sources for reg_write, reg_address and reg_write_data. Between writes the address is the
    watched one, STATE until the first watch, so reg_read_data shows that register."""
    events = sorted([(time, address, data, True) for time, address, data in writes]
                    + [(time, address, 0, False) for time, address in watches])
    writes = sorted(writes)
    for (first, *_), (second, *_) in zip(writes, writes[1:]):
        if second - first < WRITE_SPACING - 1e-12:
            raise ModelError(f"writes at {first * 1e6:.3f} and {second * 1e6:.3f} us are too close")
    for watch, _ in watches:
        if any(start <= watch <= start + WRITE_HOLD for start, *_ in writes):
            raise ModelError(f"the watch at {watch * 1e6:.3f} us falls inside a write")
    watched = STATE
    address_steps, data_steps, write_steps = [(0.0, STATE)], [(0.0, 0)], [(0.0, 0)]
    for time, address, data, write in events:
        if write:
            address_steps += [(time, address), (time + WRITE_HOLD, watched)]
            data_steps += [(time, data), (time + WRITE_HOLD, 0)]
            write_steps += [(time + EDGE * 20, 1), (time + EDGE * 20 + WRITE_HIGH, 0)]
        else:
            watched = address
            address_steps.append((time, address))
    address_steps.sort(key=lambda step: step[0])
    data_steps.sort(key=lambda step: step[0])
    lines = [f"vreg_write reg_write 0 {pwl([(time, vdd * level) for time, level in write_steps])}"]
    for name, width, steps in (("reg_address", 3, address_steps), ("reg_write_data", 8, data_steps)):
        for bit in reversed(range(width)):
            bit_steps = [(time, vdd * (value >> bit & 1)) for time, value in steps]
            lines.append(f"v{name}{bit} {name}{bit} 0 {pwl(bit_steps)}")
    return lines


def logic_loop_lines(fit, temperature, detune=0.0, writes=(), watches=(), ring="live", reference_shift=0.0,
                     reference_stop=None, logic=LOGIC):
    """The model loop under the control logic. temperature and detune are a value or a list of
    (time, value) corners. ring is "live", "latched" (held off until the first low pulse of
    ring_en) or "dead". reference_shift delays the reference of the pfd and comparators against
    the logic's; reference_stop holds the reference low from that time on. logic is the file of
    the control logic subcircuit."""
    vdd = fit["vdd"]
    loop = fit["loop"]
    instance = " ".join(f"{key}={loop[key]:.8g}" for key in fitting.LOOP_KEYS)

    def source(name, value):
        if isinstance(value, (int, float)):
            return f"v{name} {name} 0 {value}"
        return f"v{name} {name} 0 pwl({' '.join(f'{time:.10g} {level:.8g}' for time, level in value)})"

    lines = [
        f".param vdd={vdd}",
        f".include {SUBCIRCUITS}",
        f".include {logic}",
        f"vdd vdd 0 {vdd}",
        "nref ref_free reference_fit",
        f"vreset reset_n 0 pwl(0 0 {RESET_RELEASE:.6g} 0 {RESET_RELEASE + EDGE:.6g} {vdd})",
        *register_bus(writes, watches, vdd),
        source("temp", temperature),
        source("detune", detune),
    ]

    # reference, stopped low half a period after a rising edge
    if reference_stop is None:
        lines.append("rref ref_free ref 1")
    else:
        lines.append(f"bref ref 0 v = v(ref_free) * (time < {reference_stop:.10g} ? 1 : 0)")
    if reference_shift:
        lines += [f".model shifted reference_clock vdd={vdd} fref={fitting.REFERENCE_HZ} "
                  f"first_edge={REFERENCE_START + reference_shift:.10g}",
                  "nshifted ref_loop_free shifted"]
        if reference_stop is None:
            lines.append("rref_loop ref_loop_free ref_loop 1")
        else:
            lines.append(f"bref_loop ref_loop 0 v = v(ref_loop_free) * (time < {reference_stop + reference_shift:.10g}"
                         " ? 1 : 0)")
    else:
        lines.append("rref_loop ref ref_loop 1")

    # oscillator enable, optionally held off by a latch
    if ring == "live":
        lines.append("rring_en ring_en ring_loop_en 1")
    elif ring == "dead":
        lines.append("vring_loop_en ring_loop_en 0 0")
    elif ring == "latched":
        lines += [
            "aring_sense [ring_en] [ring_en_d] ring_sense",
            "aring_invert ring_en_d ring_en_low ring_invert",
            "aring_latch ring_one ring_en_low null null ring_alive null ring_latch",
            "aring_one ring_one ring_tie",
            "aring_gate [ring_en_d ring_alive] ring_loop_en_d ring_gate",
            "aring_drive [ring_loop_en_d] [ring_loop_en] ring_drive",
            f".model ring_sense adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1e-12 fall_delay = 1e-12)",
            ".model ring_invert d_inverter(rise_delay = 1e-12 fall_delay = 1e-12)",
            ".model ring_latch d_dff(clk_delay = 1e-12 set_delay = 1e-12 reset_delay = 1e-12 ic = 0 "
            "rise_delay = 1e-12 fall_delay = 1e-12)",
            ".model ring_tie d_pullup",
            ".model ring_gate d_and(rise_delay = 1e-12 fall_delay = 1e-12)",
            f".model ring_drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 100e-12 t_fall = 100e-12)",
        ]
    else:
        raise ModelError(f"ring must be live, latched or dead, not {ring!r}")

    lines += [
        "xlogic ref fb lo hi reset_n reg_write reg_address2 reg_address1 reg_address0",
        "+ reg_write_data7 reg_write_data6 reg_write_data5 reg_write_data4",
        "+ reg_write_data3 reg_write_data2 reg_write_data1 reg_write_data0",
        "+ bias_en ring_en preset mode band3 band2 band1 band0 code4 code3 code2 code1 code0",
        "+ ratio4 ratio3 ratio2 ratio1 ratio0 locked cal_fail ref_lost drift_lo drift_hi",
        "+ reg_read_data7 reg_read_data6 reg_read_data5 reg_read_data4",
        "+ reg_read_data3 reg_read_data2 reg_read_data1 reg_read_data0 vdd 0 control_logic",
        "xloop ref_loop bias_en ring_loop_en preset mode band3 band2 band1 band0 code4 code3 code2 code1 code0",
        f"+ ratio4 ratio3 ratio2 ratio1 ratio0 temp detune fb lo hi vctrl vtune vdd 0 model_loop {instance}",
        ".ic v(vctrl)=0 v(xloop.xfilter.zero)=0 v(vtune)=0",
        ".options method=trap rshunt=1e12",
    ]
    return lines


LOGIC_VECTORS = ("ref", "ref_loop", "fb", "vctrl", "vtune", "ring_loop_en", *LOGIC_OUTPUTS,
                 *(f"band{bit}" for bit in (3, 2, 1, 0)), *(f"ratio{bit}" for bit in (4, 3, 2, 1, 0)),
                 *(f"reg_read_data{bit}" for bit in reversed(range(8))))


def logic_transient(fit, folder, name, stop, step=1e-9, verilator=False, edge_step=None, **options):
    """Runs the model loop under the logic to `stop` and returns its waveform, with the digital
    outputs as booleans and band, ratio and reg_read_data as integers. The logic runs in Icarus,
    or in Verilator when asked."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    compiled = compile_models(folder)
    logic = LOGIC
    if verilator:
        library = folder / COSIM_LIBRARY
        if not library.is_file():
            compile_logic_library(folder)
        logic = verilator_logic(folder, library)
    elif not (folder / COSIM_IMAGE).is_file():
        compile_logic(folder)
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    # a stopped ring at a whole cycle would hold fb at vdd/2, where the bridges chatter, so it starts low
    deck.write_text("\n".join([
        f"traclk loop model under the control logic: {name}",
        model_card(fit, 0.75, edge_step),
        *logic_loop_lines(fit, logic=logic, **options),
        ".control",
        "set num_threads=1",
        *(f"pre_osdi {path}" for path in compiled),
        f"tran {step} {stop} 0 {step}",
        f"write {raw} {' '.join(f'v({vector})' for vector in LOGIC_VECTORS)}",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]))
    _, cpu = run(deck, timeout=3600)
    try:
        wave = read_raw(raw)
    except WaveformError as error:
        raise ModelError(str(error)) from None
    raw.unlink()
    return digital_view(wave, fit["vdd"]), cpu


def digital_view(wave, vdd):
    """Waveform with logic outputs thresholded at vdd/2 and the buses as integers. An output
    that stays between a quarter and three quarters of vdd for over 2.5 ns, longer than the
    largest step of any run here (2 ns), is unknown, an error."""
    view = {"time": wave["time"]}
    for name, values in wave.items():
        if name.startswith("v(") and name.endswith(")"):
            view[name[2:-1]] = values
    buses = {"band": 4, "ratio": 5, "reg_read_data": 8}
    digital = ["ref", "fb", *LOGIC_OUTPUTS, *(f"{bus}{bit}" for bus, width in buses.items() for bit in range(width))]
    missing = [name for name in digital if name not in view]
    if missing:
        raise ModelError(f"the waveform lacks {', '.join(missing)}")
    for name in digital:
        middle = (view[name] > vdd / 4) & (view[name] < 3 * vdd / 4)
        if longest_high(view["time"], middle) > 2.5e-9:
            raise ModelError(f"{name} sits between the logic levels for over 2.5 ns")
    for name in LOGIC_OUTPUTS:
        view[name] = view[name] > vdd / 2
    for bus, width in buses.items():
        view[bus] = sum((view[f"{bus}{bit}"] > vdd / 2).astype(int) << bit for bit in range(width))
    return view


# reading the logic's outputs

def _checked(time, *signals):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ModelError("the time axis is empty, not finite or not increasing")
    arrays = []
    for signal in signals:
        signal = np.asarray(signal)
        if signal.shape != time.shape:
            raise ModelError(f"a signal has {signal.shape} points where time has {time.shape}")
        arrays.append(signal)
    return (time, *arrays)


def high_intervals(time, level):
    """(start, end) of each stretch in which level is true, from the first point at which it
    reads true to the first at which it reads false. A stretch still high ends at the last point."""
    time, level = _checked(time, level)
    level = level.astype(bool)
    change = np.diff(level.astype(int))
    starts = list(time[1:][change == 1])
    ends = list(time[1:][change == -1])
    if level[0]:
        starts.insert(0, time[0])
    if level[-1]:
        ends.append(time[-1])
    return list(zip(starts, ends))


def longest_high(time, level, start=-np.inf, end=np.inf):
    """Longest stretch in which level is true, clipped to start and end, in seconds."""
    lengths = [min(stop, end) - max(begin, start) for begin, stop in high_intervals(time, level)]
    return max([0.0, *lengths])


def first_high(time, level, after=-np.inf):
    """First time at or after `after` at which level reads true, or None."""
    time, level = _checked(time, level)
    index = np.nonzero(level.astype(bool) & (time >= after))[0]
    return float(time[index[0]]) if len(index) else None


def held(time, level, start, end):
    """True when level reads true at every point from start to end, and the wave spans them."""
    time, level = _checked(time, level)
    if start > end or time[0] > start or time[-1] < end:
        raise ModelError(f"the wave from {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us does not span "
                         f"{start * 1e6:.3f} to {end * 1e6:.3f} us")
    inside = (time >= start) & (time <= end)
    return bool(np.all(level.astype(bool)[inside]))


def codes_between(time, code, start, end):
    """The distinct values of an integer bus from start to end."""
    time, code = _checked(time, code)
    return sorted({int(value) for value in code[(time >= start) & (time <= end)]})


def falls_between(time, level, start, end):
    """Number of times level goes from true to false after start and up to end."""
    time, level = _checked(time, level)
    level = level.astype(bool)
    falls = time[1:][level[:-1] & ~level[1:]]
    return int(np.count_nonzero((falls > start) & (falls <= end)))


def value_at(time, signal, when):
    """The value at the last point at or before `when`."""
    time, signal = _checked(time, signal)
    index = np.searchsorted(time, when, side="right") - 1
    if index < 0 or when > time[-1]:
        raise ModelError(f"{when * 1e6:.3f} us is outside the wave")
    return signal[index]


def falling_to(x, y, fraction):
    """First x, interpolated, at which y falls to `fraction` of its first value."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or len(x) < 2 or not np.all(np.isfinite(x) & np.isfinite(y)):
        raise ModelError("the curve is empty, uneven or not finite")
    if np.any(np.diff(x) <= 0) or y[0] <= 0:
        raise ModelError("the curve's x does not increase, or its first value is not positive")
    level = fraction * y[0]
    below = np.nonzero(y <= level)[0]
    if len(below) == 0 or below[0] == 0:
        raise ModelError(f"the curve never falls to {fraction:g} of its first value")
    index = below[0]
    return float(x[index - 1] + (level - y[index - 1]) * (x[index] - x[index - 1]) / (y[index] - y[index - 1]))
