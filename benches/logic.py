#!/usr/bin/env python3
"""Logic bench: reset test and RTL testbench in Icarus, synthesis of traclk_logic to sky130_fd_sc_hd in Yosys,
and the RTL by d_cosim in the loop model, closing its loops case by case."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk import fit as fitting  # noqa: E402
from traclk import measure  # noqa: E402
from traclk import model_loop as loop  # noqa: E402
from traclk.ngspice import process_cpu  # noqa: E402
from traclk.waveform import WaveformError, read_raw  # noqa: E402

RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOP = "traclk_logic"
COSIM_TOP = "traclk_logic_cosim"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_PREFIX = "sky130_fd_sc_hd__"
DONT_USE = ["sky130_fd_sc_hd__lpflow_*", "sky130_fd_sc_hd__probe*"]
TIMEOUT_S = 120


class BenchError(Exception):
    pass


def rtl_sources(with_wrapper=True):
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no SystemVerilog in {RTL}")
    if not with_wrapper:
        sources = [path for path in sources if path.stem != COSIM_TOP]
    return [str(path) for path in sources]


def run(command, folder, log_name):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    log = Path(folder) / log_name
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} took over {TIMEOUT_S} s, see {log}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed with code {result.returncode}, see {log}")
    return result.stdout


def figure(text, name, pattern=r"-?\d+"):
    """The one value printed as 'name = value'; a missing, repeated or garbled line is an error."""
    values = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = ...' line, found {len(values)}")
    if not re.fullmatch(pattern, values[0]):
        raise BenchError(f"'{name}' reads {values[0]!r}")
    return int(values[0])


def parse_reset_test(text):
    return figure(text, "unknown_outputs")


def parse_testbench(text):
    if re.search(r"^time-out", text, re.M):
        raise BenchError("the RTL testbench timed out")
    return {name: figure(text, name) for name in ("failures", "cases", "checks")}


def parse_synthesis(text):
    """Cell count and area of the mapped top; any cell outside the kit's library, or a latch, is an error."""
    try:
        statistics = json.loads(text)
        module = statistics["modules"]["\\" + TOP]
        cells = int(module["num_cells"])
        area = float(module["area"])
        by_type = module["num_cells_by_type"]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable Yosys statistics: {error}") from None
    unmapped = sorted(name for name in by_type if not name.startswith(CELL_PREFIX))
    if unmapped:
        raise BenchError(f"unmapped cells: {', '.join(unmapped)}")
    latches = sorted(name for name in by_type if re.match(rf"{CELL_PREFIX}(dl|sdl)", name))
    if latches:
        raise BenchError(f"latches: {', '.join(latches)}")
    if sum(by_type.values()) != cells or cells <= 0:
        raise BenchError(f"cell count {cells} does not match its cell types")
    return {"cells": cells, "area_um2": area}


def compile_cosim(folder):
    """The wrapper's simulation image for d_cosim, built in the run folder."""
    try:
        return loop.compile_logic(folder)
    except loop.ModelError as error:
        raise BenchError(str(error)) from None


def icarus(folder, top, testbench):
    image = f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", image] + rtl_sources() + [str(TESTS / testbench)],
        folder, f"{top}_build.log")
    return run(["vvp", "-n", image], folder, f"{top}.log")


def synthesis_script(liberty):
    dont_use = " ".join(f"-dont_use {cell}" for cell in DONT_USE)
    return "\n".join([
        f"read_liberty -lib {liberty}",
        f"read_slang {' '.join(rtl_sources(with_wrapper=False))} --top {TOP}",
        f"hierarchy -check -top {TOP}",
        "proc",
        "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr",
        "opt_clean",
        "check -assert",
        f"synth -top {TOP} -flatten",
        f"dfflibmap {dont_use} -liberty {liberty}",
        f"abc {dont_use} -liberty {liberty}",
        "hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO",
        "opt_clean -purge",
        "check -assert",
        "select -assert-none t:$*",
        f"tee -q -o statistics.json stat -json -liberty {liberty}",
        f"write_verilog -noattr {TOP}.v",
        "",
    ])


def synthesis(folder):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    liberty = Path(pdk) / LIBERTY
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")
    script = Path(folder) / "synthesis.ys"
    script.write_text(synthesis_script(liberty))
    run(["yosys", "-q", "-l", "synthesis.log", "-s", script.name], folder, "yosys.log")
    statistics = Path(folder) / "statistics.json"
    if not statistics.is_file():
        raise BenchError("Yosys wrote no statistics")
    return parse_synthesis(statistics.read_text())


# closed-loop cases around the model

FITS = {corner: ROOT / "tests" / "cases" / f"model_fit_{corner}.json" for corner in ("ss", "ff")}
WORKERS = 3
PERIOD = loop.PERIOD
WINDOW = 128 * PERIOD
# a band set by hand locks by MANUAL_LOCK, a search by 39 us, so SEARCH_STOP leaves over four windows after it
MANUAL_LOCK = 24e-6
SEARCH_STOP = 52e-6
# runs that are decided a count of windows after locked rises or falls end there, a period later
LOCK_HOLD = 4 * WINDOW + PERIOD
LOSS_HOLD = 12 * WINDOW + PERIOD


class Case:
    """What one case found: its failures, and figures printed as 'NAME_figure = value'."""

    def __init__(self, name, checks):
        self.name = name
        self.checks = checks
        self.failures = []
        self.figures = {}
        self.error = None

    def expect(self, condition, why):
        if not condition:
            self.failures.append(why)
        return bool(condition)

    def figure(self, key, value, digits=3):
        self.figures[key] = round(float(value), digits)

    def line(self):
        if self.error is not None:
            return f"case {self.name}: failed (could not run: {self.error})"
        if self.failures:
            return f"case {self.name}: failed ({'; '.join(self.failures)})"
        return f"case {self.name}: passed"


def parse_cases(text):
    """Counts of the 'case NAME: passed' and 'case NAME: failed (why)' lines; any other line
    that starts with 'case', or a name given twice, is an error."""
    passed, failed, names = 0, 0, set()
    for line in text.splitlines():
        if not line.startswith("case"):
            continue
        match = re.fullmatch(r"case (\w+): (passed|failed \(.+\))", line)
        if not match:
            raise BenchError(f"unreadable case line {line!r}")
        if match.group(1) in names:
            raise BenchError(f"case {match.group(1)} is reported twice")
        names.add(match.group(1))
        if match.group(2) == "passed":
            passed += 1
        else:
            failed += 1
    if not names:
        raise BenchError("no case lines")
    return {"cases": passed + failed, "failures": failed}


def load_fit(corner):
    try:
        return fitting.load(FITS[corner])
    except fitting.FitError as error:
        raise BenchError(str(error)) from None


def detuned(ring, detune):
    """The ring with every band detune faster, so the search can be predicted on it."""
    return {**ring, "fband": [hz * (1 + detune) for hz in ring["fband"]], "fscale": ring["fscale"] * (1 + detune)}


def predicted_band(fit, ratio, detune=0.0, temperature=None):
    temperature = fit["temp"] if temperature is None else temperature
    return fitting.search_band(detuned(fit["ring"], detune), ratio, temperature, fit["vdd"])


def taps(fit):
    scale = fitting.scale(fit["vdd"])
    return {"drift": [tap * scale for tap in fitting.DRIFT], "range": (fitting.VLOW * scale, fitting.VHIGH * scale)}


def state_fields(read):
    return {"state": read & 7, "cause": read >> 3 & 3, "restarts": read >> 5 & 3}


def edges(view, node, vdd):
    return measure.crossings(view["time"], view[node], vdd / 2)


def quiet_time(index):
    """A time in the low half of the reference, a quarter period before rising edge `index`."""
    return loop.REFERENCE_START + index * PERIOD - PERIOD / 4


def stop_lines(vdd, stop, until, hold):
    """Control lines of a transient to `stop` that ends `hold` after the first point at which
    `until` holds: "lock" (locked high) or ("loss", t) (locked low after t). Without `until`
    the run goes to `stop`."""
    run = f"tran 1e-09 {stop:.10g} 0 1e-09"
    if until is None:
        return [run]
    if until == "lock":
        condition = f"when v(locked) > {vdd / 2:.6g}"
    elif isinstance(until, tuple) and len(until) == 2 and until[0] == "loss":
        condition = f"when time > {until[1]:.10g} when v(locked) < {vdd / 2:.6g}"
    else:
        raise BenchError(f"a run can end after lock or a loss, not {until!r}")
    if not hold > 0:
        raise BenchError(f"hold of {hold} s after the event")
    # ngspice pauses the run at the event; resume goes on from the same state
    return [
        f"stop {condition}",
        run,
        "let reached = time[length(time) - 1]",
        f"if reached < {stop - 1e-9:.10g}",
        f"let finish = reached + {hold:.10g}",
        "delete all",
        "stop when time > $&finish",
        "resume",
        "end",
    ]


def transient(fit, folder, name, stop, until=None, hold=0.0, **options):
    """The loop model under the logic, as traclk.model_loop.logic_transient runs it, but
    ended by stop_lines. Returns the digital view and the CPU seconds."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        compiled = loop.compile_models(folder)
        if not (folder / loop.COSIM_IMAGE).is_file():
            loop.compile_logic(folder)
    except loop.ModelError as error:
        raise BenchError(str(error)) from None
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    raw.unlink(missing_ok=True)
    deck.write_text("\n".join([
        f"traclk loop model under the control logic: {name}",
        loop.model_card(fit, 0.75),
        *loop.logic_loop_lines(fit, **options),
        ".control",
        "set num_threads=1",
        *(f"pre_osdi {path}" for path in compiled),
        *stop_lines(fit["vdd"], stop, until, hold),
        f"write {raw} {' '.join(f'v({vector})' for vector in loop.LOGIC_VECTORS)}",
        "rusage time",
        ".endc",
        ".end",
        "",
    ]))
    _, cpu = loop.run(deck, timeout=3600)
    try:
        wave = read_raw(raw)
    except WaveformError as error:
        raise loop.ModelError(str(error)) from None
    raw.unlink()
    return loop.digital_view(wave, fit["vdd"]), cpu


def simulate(case, folder, fit, stop, ratio, control=loop.ENABLE, band=None, writes=(), until=None, hold=0.0,
             **options):
    startup = loop.startup_writes(ratio, control, band)
    view, cpu = transient(fit, folder / case.name, case.name, stop, until, hold, writes=[*startup, *writes],
                          **options)
    case.figure("cpu_s", cpu, 1)
    return view, startup[-1][0]


def check_lock(case, view, fit, enable, band=None, inside_taps=True):
    """Locked once, and held with one band to the end of the run, at least four windows later."""
    time = view["time"]
    vdd = fit["vdd"]
    case.expect(not view["cal_fail"].any(), "cal_fail set")
    lock = loop.first_high(time, view["locked"], enable)
    if not case.expect(lock is not None, "locked never set"):
        return None
    case.figure("lock_us", (lock - enable) * 1e6, 2)
    kept = int(loop.value_at(time, view["band"], lock))
    case.figure("band", kept, 0)
    if band is not None:
        case.expect(kept == band, f"band {kept} where the search on the fitted ring gives {band}")
    case.expect(time[-1] - lock >= 4 * WINDOW, f"the run ends {(time[-1] - lock) * 1e6:.1f} us after lock")
    case.expect(loop.held(time, view["locked"], lock, time[-1]),
                f"locked cleared at {(loop.first_high(time, ~view['locked'], lock) or 0) * 1e6:.2f} us")
    bands = loop.codes_between(time, view["band"], lock, time[-1])
    case.expect(bands == [kept], f"band moved to {bands} after lock")
    state = state_fields(int(view["reg_read_data"][-1]))["state"]
    case.expect(state == loop.TRACK_STATE, f"STATE reads state {state} at the end")
    last = time >= time[-1] - WINDOW
    vctrl = float(np.mean(view["vctrl"][last]))
    case.figure("vctrl_v", vctrl)
    low, high = taps(fit)["drift"]
    if inside_taps:
        case.expect(low < vctrl < high, f"vctrl {vctrl:.3f} V outside the drift taps")
    reference, feedback = edges(view, "ref", vdd), edges(view, "fb", vdd)
    window = (time[-1] - WINDOW, time[-1])
    counts = [np.count_nonzero((found >= window[0]) & (found < window[1])) for found in (reference, feedback)]
    case.expect(abs(counts[1] - counts[0]) <= 1, f"{counts[1]} feedback edges in the last window")
    return lock


def case_lock(case, folder, corner, ratio):
    fit = load_fit(corner)
    band = predicted_band(fit, ratio)
    view, enable = simulate(case, folder, fit, SEARCH_STOP, ratio, temperature=fit["temp"], until="lock",
                            hold=LOCK_HOLD)
    check_lock(case, view, fit, enable, band)


def case_cal_fail(case, folder):
    # every band too slow: band 15 at the upper drift tap runs 5 % below the target
    fit = load_fit("ss")
    ratio = 16
    detune = 0.95 * ratio * fitting.REFERENCE_HZ / fitting.ring_frequency(
        fit["ring"], 15, taps(fit)["drift"][1], fit["temp"]) - 1
    case.figure("detune_pct", 100 * detune, 2)
    view, enable = simulate(case, folder, fit, 34e-6, ratio, temperature=fit["temp"], detune=detune)
    time = view["time"]
    failed = loop.first_high(time, view["cal_fail"])
    case.expect(not view["locked"].any(), "locked set")
    if case.expect(failed is not None, "cal_fail never set"):
        case.figure("failed_us", (failed - enable) * 1e6, 2)
        fields = state_fields(int(view["reg_read_data"][-1]))
        case.expect(fields["state"] == loop.FAIL_STATE and fields["cause"] == loop.CAUSE_DRIFT,
                    f"state {fields['state']} cause {fields['cause']} at the end")
        case.expect(loop.held(time, view["cal_fail"], failed, time[-1]), "cal_fail cleared")
        case.figure("band", int(view["band"][-1]), 0)


def case_fastest_band(case, folder):
    # band 15 locks at mid vctrl, so band 14 reads above the narrow window
    fit = load_fit("ss")
    ratio = 16
    detune = ratio * fitting.REFERENCE_HZ / fitting.ring_frequency(
        fit["ring"], 15, fit["ring"]["vcenter"], fit["temp"]) - 1
    case.figure("detune_pct", 100 * detune, 2)
    band = predicted_band(fit, ratio, detune)
    case.expect(band == 15, f"the search on the detuned ring gives band {band}")
    view, enable = simulate(case, folder, fit, SEARCH_STOP, ratio, temperature=fit["temp"], detune=detune,
                            until="lock", hold=LOCK_HOLD)
    check_lock(case, view, fit, enable, 15)


def manual(fit, ratio):
    band = predicted_band(fit, ratio)
    return {"control": loop.ENABLE | loop.MANUAL, "band": band}


def case_frequency_error(case, folder):
    fit = load_fit("ff")
    ratio = 16
    opened, moved, stop = 24e-6, 25e-6, 45e-6
    writes = [(opened, loop.ICP, 0)]
    view, enable = simulate(case, folder, fit, stop, ratio, **manual(fit, ratio), writes=writes,
                            watches=[(moved + 2e-6, loop.STATUS)], temperature=fit["temp"],
                            detune=[(0, 0), (moved, 0), (moved + 0.1e-6, 0.005), (stop, 0.005)])
    time = view["time"]
    case.expect(loop.value_at(time, view["locked"], opened), "not locked when ICP was written to 0")
    case.expect(loop.held(time, view["locked"], opened, moved), "lock lost before the frequency moved")
    lost = loop.first_high(time, ~view["locked"], moved)
    if case.expect(lost is not None, "locked still set at the end"):
        case.figure("lost_windows", (lost - moved) / WINDOW, 2)
        case.expect(not loop.first_high(time, view["locked"], lost), "locked set again")
    case.expect(int(view["reg_read_data"][-1]) >> 5 & 1, "the sticky lock-lost bit is clear")
    feedback = edges(view, "fb", fit["vdd"])
    after = feedback[feedback > moved + 1e-6]
    error = ((len(after) - 1) / (after[-1] - after[0]) / fitting.REFERENCE_HZ - 1) * 100
    case.figure("error_pct", error, 3)
    case.expect(0.45 < error < 0.55, f"the feedback ran {error:.3f} % off, not 0.5 %")


def case_reference_stop(case, folder):
    fit = load_fit("ss")
    ratio = 16
    stop_at = quiet_time(round((MANUAL_LOCK - loop.REFERENCE_START) / PERIOD))
    view, enable = simulate(case, folder, fit, stop_at + 5e-6, ratio, **manual(fit, ratio), temperature=fit["temp"],
                            reference_stop=stop_at)
    time = view["time"]
    case.expect(loop.value_at(time, view["locked"], stop_at), "not locked when the reference stopped")
    lost = loop.first_high(time, view["ref_lost"])
    if case.expect(lost is not None and lost > stop_at, "ref_lost not set after the stop"):
        reference, feedback = edges(view, "ref", fit["vdd"]), edges(view, "fb", fit["vdd"])
        last = reference[reference < stop_at][-1]
        count = int(np.count_nonzero((feedback > last) & (feedback < lost)))
        case.figure("feedback_edges", count, 0)
        case.expect(64 <= count <= 68, f"ref_lost after {count} feedback edges")
        case.expect(loop.held(time, view["ref_lost"], lost, time[-1]), "ref_lost cleared")
        case.expect(not view["locked"][time >= lost + 1e-9].any(), "locked still set with ref_lost")


def case_alignment(case, folder, shift):
    fit = load_fit("ss")
    ratio = 12
    view, enable = simulate(case, folder, fit, 40e-6, ratio, **manual(fit, ratio), temperature=fit["temp"],
                            reference_shift=shift, until="lock", hold=LOCK_HOLD)
    check_lock(case, view, fit, enable)
    reference, feedback = edges(view, "ref", fit["vdd"]), edges(view, "fb", fit["vdd"])
    times, errors = measure.pair_edges(reference, feedback, PERIOD)
    last = errors[times > view["time"][-1] - WINDOW]
    if case.expect(len(last) > 100, "feedback and reference edges do not pair in the last window"):
        offset = float(np.mean(last))
        case.figure("offset_ns", offset * 1e9, 3)
        case.expect(abs(offset - shift) < 0.2e-9, f"feedback {offset * 1e9:.3f} ns from the logic's reference")


def case_stall_restart(case, folder):
    fit = load_fit("ss")
    ratio = 12
    view, enable = simulate(case, folder, fit, SEARCH_STOP + 4e-6, ratio, temperature=fit["temp"], ring="latched",
                            until="lock", hold=LOCK_HOLD)
    time = view["time"]
    first = loop.first_high(time, view["ring_en"])
    restarts = loop.falls_between(time, view["ring_en"], first or 0, time[-1])
    case.figure("restarts", restarts, 0)
    case.expect(restarts == 1, f"{restarts} ring_en pulses")
    case.expect(state_fields(int(view["reg_read_data"][-1]))["restarts"] == 1, "STATE does not count one restart")
    check_lock(case, view, fit, enable, predicted_band(fit, ratio))


def case_dead_ring(case, folder):
    fit = load_fit("ss")
    ratio = 12
    view, enable = simulate(case, folder, fit, 10e-6, ratio, temperature=fit["temp"], ring="dead")
    time = view["time"]
    case.expect(not view["locked"].any(), "locked set")
    failed = loop.first_high(time, view["cal_fail"])
    if case.expect(failed is not None, "cal_fail never set"):
        case.figure("failed_us", (failed - enable) * 1e6, 2)
        first = loop.first_high(time, view["ring_en"])
        pulses = loop.falls_between(time, view["ring_en"], first, failed)
        case.figure("restarts", pulses, 0)
        case.expect(pulses == 3, f"{pulses} ring_en pulses before cal_fail")
        fields = state_fields(int(view["reg_read_data"][-1]))
        case.expect(fields == {"state": loop.FAIL_STATE, "cause": loop.CAUSE_STALL, "restarts": 3},
                    f"STATE reads {fields}")
        case.expect(loop.falls_between(time, view["ring_en"], failed, time[-1]) == 0, "ring_en pulsed after cal_fail")


def pump_limit(fit, folder):
    """vctrl at which the model pump, with up held on at code 16, gives only the charge that
    the down reset pulse takes back each cycle: the top of the loop's range."""
    vdd = fit["vdd"]
    loop_values = fit["loop"]
    deck = folder / "pump_limit.sp"
    deck.write_text("\n".join([
        "model pump against its upper limit",
        f".param vdd={vdd}",
        f".include {loop.SUBCIRCUITS}",
        f"vdd vdd 0 {vdd}",
        f"vup up 0 {vdd}",
        "vdn dn 0 0",
        *loop.bit_sources("code", 16, 5, vdd),
        "vpreset preset 0 0",
        f"vbias_en bias_en 0 {vdd}",
        "vctrl vctrl 0 1",
        "xpump up dn code4 code3 code2 code1 code0 preset bias_en vctrl vrep vdd 0 model_pump "
        f"unit_up={loop_values['unit_up']:.8g} unit_down={loop_values['unit_down']:.8g} "
        f"vlow={fitting.VLOW * fitting.scale(vdd):.6g} vhigh={fitting.VHIGH * fitting.scale(vdd):.6g} "
        f"vmid={fitting.VCENTER * fitting.scale(vdd):.6g}",
        ".control",
        "set num_threads=1",
        f"dc vctrl {fitting.VCENTER * fitting.scale(vdd):.6g} {vdd:.6g} 0.5m",
        f"wrdata {folder / 'pump_limit.txt'} i(vctrl)",
        ".endc",
        ".end",
        "",
    ]))
    loop.run(deck, timeout=120)
    data = np.loadtxt(folder / "pump_limit.txt")
    fraction = loop_values["unit_down"] / loop_values["unit_up"] * loop_values["reset_delay"] / PERIOD
    return loop.falling_to(data[:, 0], data[:, 1], fraction)


def case_slow_end(case, folder, below):
    fit = load_fit("ss")
    ratio = 16
    setting = manual(fit, ratio)
    here = (folder / case.name).resolve()
    here.mkdir(parents=True, exist_ok=True)
    top = pump_limit(fit, here)
    case.figure("top_vctrl_v", top)
    target = ratio * fitting.REFERENCE_HZ
    detune = (1 - below) * target / fitting.ring_frequency(fit["ring"], setting["band"], top, fit["temp"]) - 1
    case.figure("detune_pct", 100 * detune, 3)
    moved, settled, stop = MANUAL_LOCK, MANUAL_LOCK + 2e-6, 72e-6
    view, enable = simulate(case, folder, fit, stop, ratio, **setting, temperature=fit["temp"],
                            detune=[(0, 0), (moved, 0), (settled, detune), (stop, detune)],
                            until=("loss", moved), hold=LOSS_HOLD)
    time = view["time"]
    case.expect(loop.value_at(time, view["locked"], moved), "not locked before the frequency moved")
    feedback = edges(view, "fb", fit["vdd"])
    after = feedback[feedback > settled + 2 * WINDOW]
    error = ((len(after) - 1) / (after[-1] - after[0]) / fitting.REFERENCE_HZ - 1) * 100
    case.figure("error_pct", error, 3)
    case.expect(error < -0.15, f"the feedback ran {error:.3f} % off, less than 0.15 % slow")
    vctrl = view["vctrl"][time > settled + 2 * WINDOW]
    case.figure("vctrl_v", float(np.mean(vctrl)))
    lost = loop.first_high(time, ~view["locked"], moved)
    if case.expect(lost is not None, "the lock from before never cleared"):
        case.figure("lost_us", (lost - settled) * 1e6, 2)
        case.expect(time[-1] - lost >= 12 * WINDOW, f"only {(time[-1] - lost) / WINDOW:.1f} windows after the loss")
        longest = loop.longest_high(time, view["locked"], lost, time[-1])
        case.figure("longest_lock_windows", longest / WINDOW, 2)
        case.expect(longest <= WINDOW, f"locked read 1 for {longest / WINDOW:.2f} windows after the loss")


def case_drift_ramp(case, folder):
    # lock at -40 C, then move the ring so that the ramp to 105 C carries vctrl past the upper drift tap
    fit = load_fit("ff")
    ratio = 16
    band = predicted_band(fit, ratio, temperature=-40.0)
    scale = fitting.scale(fit["vdd"])
    limit = taps(fit)["drift"][1] + 0.03 * scale
    detune = ratio * fitting.REFERENCE_HZ / fitting.ring_frequency(fit["ring"], band, limit, 105.0) - 1
    case.figure("detune_pct", 100 * detune, 2)
    moved, warm, hot, stop = 40e-6, 46e-6, 86e-6, 90e-6
    view, enable = simulate(case, folder, fit, stop, ratio, control=loop.ENABLE | loop.RELOCK,
                            temperature=[(0, -40.0), (warm, -40.0), (hot, 105.0), (stop, 105.0)],
                            detune=[(0, 0), (moved, 0), (warm, detune), (stop, detune)])
    time = view["time"]
    lock = check_lock(case, view, fit, enable, band, inside_taps=False)
    if lock is None:
        return
    case.expect(lock < moved, "not locked before the ring moved")
    flag = view["drift_lo"] | view["drift_hi"]
    raised = loop.first_high(time, flag)
    if case.expect(raised is not None, "no drift flag raised"):
        case.figure("flag_us", (raised - warm) * 1e6, 2)
        case.expect(raised > warm, "a drift flag rose before the temperature ramp")
        case.expect(view["drift_hi"].any(), "drift_hi never set")
    after = time >= lock
    low, high = taps(fit)["range"]
    case.figure("vctrl_max_v", view["vctrl"][after].max())
    case.expect(low < view["vctrl"][after].min() and view["vctrl"][after].max() < high,
                "vctrl left the control range")


def case_registers(ndiv, manual_band, folder):
    """NDIV 17 and 11 refused after 12, and a manual band kept through a stall restart, in one run."""
    fit = load_fit("ss")
    ratio = 12
    band = predicted_band(fit, ratio)
    writes = [(1.2e-6, loop.NDIV, 17), (1.44e-6, loop.NDIV, 11)]
    watches = [(1.8e-6, loop.NDIV), (2.0e-6, loop.STATE)]
    view, enable = simulate(manual_band, folder, fit, 30e-6, ratio, control=loop.ENABLE | loop.MANUAL, band=band,
                            writes=writes, watches=watches, temperature=fit["temp"], ring="latched", until="lock",
                            hold=LOCK_HOLD)
    ndiv.figures = dict(manual_band.figures)
    time = view["time"]
    read = int(loop.value_at(time, view["reg_read_data"], 1.9e-6))
    ndiv.figure("ndiv_read", read, 0)
    ndiv.expect(read == ratio, f"NDIV reads {read} after 17 and 11 were written")
    ratios = loop.codes_between(time, view["ratio"], enable, time[-1])
    ndiv.expect(ratios == [ratio], f"ratio output {ratios}")

    first = loop.first_high(time, view["ring_en"])
    restarts = loop.falls_between(time, view["ring_en"], first or 0, time[-1])
    manual_band.figure("restarts", restarts, 0)
    manual_band.expect(restarts == 1, f"{restarts} ring_en pulses")
    bands = loop.codes_between(time, view["band"], first or 0, time[-1])
    manual_band.expect(bands == [band], f"band output {bands} with band {band} set by hand")
    check_lock(manual_band, view, fit, enable, band)


CASES = [
    ("slow_end", "top of band 15 0.2 % below the target, vctrl at the pump's limit: locked never set for more "
     "than a window", lambda case, folder: case_slow_end(case, folder, 0.002)),
    ("slow_end_edge", "the same with the top 0.05 % below the target, the least slip",
     lambda case, folder: case_slow_end(case, folder, 0.0005)),
    ("drift_ramp", "ramp of -40 to 105 C past the upper drift tap while locked: flag raised, band and lock kept",
     case_drift_ramp),
    ("lock_n12_ss", "search and lock at N = 12 on the slow corner's ring", lambda case, folder: case_lock(case, folder, "ss", 12)),
    ("lock_n16_ss", "search and lock at N = 16 on the slow corner's ring", lambda case, folder: case_lock(case, folder, "ss", 16)),
    ("lock_n12_ff", "search and lock at N = 12 on the fast corner's ring", lambda case, folder: case_lock(case, folder, "ff", 12)),
    ("lock_n16_ff", "search and lock at N = 16 on the fast corner's ring", lambda case, folder: case_lock(case, folder, "ff", 16)),
    ("fastest_band", "target that only band 15 holds inside the narrow window", case_fastest_band),
    ("stall_restart", "ring held off until the first ring_en pulse: one restart, then search and lock",
     case_stall_restart),
    ("frequency_error", "0.5 % frequency step with ICP at 0 while locked: locked cleared, sticky bit set",
     case_frequency_error),
    ("aligned", "feedback on the reference edge: locked and held", lambda case, folder: case_alignment(case, folder, 0.0)),
    ("fb_late_1ns", "feedback 1 ns after the reference edge: locked and held",
     lambda case, folder: case_alignment(case, folder, 1e-9)),
    ("fb_early_1ns", "feedback 1 ns before the reference edge: locked and held",
     lambda case, folder: case_alignment(case, folder, -1e-9)),
    ("cal_fail", "no band reaches N x 50 MHz: cal_fail with the drift cause, locked never set", case_cal_fail),
    ("reference_stop", "reference stopped while locked: ref_lost after 64 to 68 feedback edges, locked cleared",
     case_reference_stop),
    ("registers", None, None),
    ("dead_ring", "ring that never starts: three restarts, then cal_fail with the stall cause", case_dead_ring),
]
REGISTER_CASES = [("ndiv_refused", "NDIV 17 and 11 refused after 12, read back unchanged"),
                  ("manual_band_restart", "manual band kept through a stall restart, then lock")]


def run_case(entry, folder):
    name, checks, function = entry
    started = time.time()
    if name == "registers":
        found = [Case(case_name, case_checks) for case_name, case_checks in REGISTER_CASES]
        calls = lambda: case_registers(*found, folder)  # noqa: E731
    else:
        found = [Case(name, checks)]
        calls = lambda: function(found[0], folder)  # noqa: E731
    try:
        calls()
    except (loop.ModelError, fitting.FitError, WaveformError, BenchError, ValueError, IndexError) as error:
        for case in found:
            case.error = str(error)
    for case in found:
        case.figure("wall_s", time.time() - started, 1)
    return found


def closed_loop(folder, names=None, workers=WORKERS):
    """Runs the cases, at most `workers` at a time, each in its own folder with the compiled
    models and RTL image copied in."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        loop.compile_models(folder)
    except loop.ModelError as error:
        raise BenchError(str(error)) from None
    compile_cosim(folder)
    chosen = [entry for entry in CASES if names is None or entry[0] in names
              or (entry[0] == "registers" and any(name in names for name, _ in REGISTER_CASES))]
    if names and not chosen:
        raise BenchError(f"no case named {', '.join(names)}")
    # the two register cases share the run of the second
    for name, _, _ in chosen:
        target = folder / (REGISTER_CASES[1][0] if name == "registers" else name)
        target.mkdir(exist_ok=True)
        for artefact in ("control_logic.vvp", "ring_divider.osdi", "reference_clock.osdi"):
            shutil.copy(folder / artefact, target / artefact)
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(lambda entry: run_case(entry, folder), chosen))
    return [case for found in results for case in found]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR, else a new temporary folder)")
    parser.add_argument("--case", action="append", help="run only this closed-loop case (repeatable)")
    parser.add_argument("--loop-only", action="store_true", help="skip the reset test, testbench and synthesis")
    options = parser.parse_args(argv)
    folder = Path(options.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)
    status = 0

    if not options.loop_only:
        try:
            unknown = parse_reset_test(icarus(folder, "reset_test", "reset_test.sv"))
            testbench = parse_testbench(icarus(folder, "logic_tb", "logic_tb.sv"))
            netlist = synthesis(folder)
        except BenchError as error:
            print(f"logic bench: {error}", file=sys.stderr)
            return 1

        # RTL figures from Icarus, cell count from the Yosys netlist at tt
        print(f"unknown_outputs = {unknown}")
        print(f"rtl_failures = {testbench['failures']}")
        print(f"rtl_cases = {testbench['cases']}")
        print(f"rtl_checks = {testbench['checks']}")
        print(f"cells = {netlist['cells']}")
        print(f"area_um2 = {netlist['area_um2']:.1f}")
        if testbench["failures"]:
            print(f"logic bench: the RTL testbench failed {testbench['failures']} cases", file=sys.stderr)
            status = 1

    # the RTL in the loop model, on the rings fitted at ss and ff
    try:
        cases = closed_loop(folder / "cases", options.case)
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    lines = []
    for case in cases:
        lines.append(case.line())
        lines += [f"{case.name}_{key} = {value:g}" for key, value in case.figures.items()]
        if case.error is not None:
            status = 1
    print("\n".join(lines))
    counts = parse_cases("\n".join(lines))
    (folder / "cases.json").write_text(json.dumps(
        [{"name": case.name, "checks": case.checks, "result": case.line().split(": ", 1)[1], "figures": case.figures}
         for case in cases], indent=2) + "\n")
    print(f"failures = {counts['failures']}")
    print(f"cases = {counts['cases']}")
    print(f"bench_cpu_s = {process_cpu():.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
