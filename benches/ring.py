#!/usr/bin/env python3
"""Phase spacing bench: ring_vco and phase_buffers at 800 MHz with their loop loads, one
mismatch sample a run, at the band that the loop would use."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk import fit, kit, measure, spacing  # noqa: E402
from traclk.ngspice import Session, SessionError, process_cpu  # noqa: E402

RATIO = 16
TARGET_HZ = RATIO * fit.REFERENCE_HZ

# band readings at the edges of the narrow window
SEARCH_CYCLES = 6
SEARCH_SKIP = 3
SEARCH_STEPS_PER_CYCLE = 50
# a reading this far from the target is taken from its first cycles, which run up to 0.3 %
# fast while the ring's bias settles
QUICK_CYCLES = 3
QUICK_SKIP = 2
QUICK_MARGIN = 0.015

# spacing run
# the worst spacing within 0.04 ps of a run at 5 ps
MAX_STEP = 10e-12
FREQUENCY_TOLERANCE = 1e-3
# the spacing still moves by 1.4 ps over the first 12 cycles from the operating point
SETTLE_CYCLES = 16
# one whole divider cycle, since the divider's load on ck0 changes with its state
MEASURED_CYCLES = RATIO
# vtune is corrected inside the spacing run, from the period that its first cycles tend to
# and then from the measured cycles
# the ring's frequency follows a step of vtune with a time constant of about three cycles
CHECK_CYCLES = 9
RETUNE_CYCLES = 7
TUNE_STEPS = 3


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


def circuit(vdd):
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vtune vtune 0 {fit.VCENTER * fit.scale(vdd)}",
        *[f"vband{bit} band{bit} 0 0" for bit in (3, 2, 1, 0)],
        *[f"vratio{bit} ratio{bit} 0 {vdd if RATIO >> bit & 1 else 0}" for bit in (4, 3, 2, 1, 0)],
        "",
        "xbias vdd ibias_pump ibias_ring vdd 0 bias",
        "xpumpload ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xring vtune band3 band2 band1 band0 ibias_ring vdd r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring_vco",
        "xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 phase_buffers",
        "",
        "* the divider on ck0, its dummies inside phase_buffers, and the pfd input on fb",
        "xdivider ck0 ratio4 ratio3 ratio2 ratio1 ratio0 fb vdd 0 divider",
        "xpfdin fb 0 0 vdd vdd pfdin sky130_fd_sc_hd__inv_1",
        "",
        "* placement mux load on every phase",
        *[f"cload{phase} ck{phase} 0 50f\nxload{phase} ck{phase} 0 0 vdd vdd mux{phase} sky130_fd_sc_hd__inv_1"
          for phase in range(spacing.PHASES)],
        "",
        "* one edge in flight, so the ring runs from the operating point",
        f".ic v(r0)={vdd} v(r5)=0 v(r2)={vdd} v(r7)=0 v(r4)=0 v(r1)={vdd} v(r6)=0 v(r3)={vdd}",
        "* the divider has no reset, so every 2/3 cell starts idle",
        ".ic " + " ".join(f"v(xdivider.xcell{index}.{node})={vdd}" for index in range(4)
                          for node in ("qan", "qbn", "mon")),
        "* a path to ground for the divider's dynamic nodes in the operating point",
        ".options method=trap rshunt=1e12 klu",
    ]
    return "\n".join(lines)


class Ring:
    def __init__(self, env):
        self.vdd = env["vdd"]
        folder = env["folder"]
        deck = folder / "ring.sp"
        deck.write_text("\n".join([
            "ring phase spacing",
            f".include {env['header']}",
            f".include {env['netlist']}",
            kit.inverter(BenchError),
            "",
            circuit(self.vdd),
            ".end",
            "",
        ]))
        try:
            self.session = Session(deck, folder / "ring.log")
            self.session.command("set num_threads=1")
        except SessionError as error:
            raise BenchError(str(error)) from None
        self.measured = {}
        self.runs = 0
        self.setting = ""

    def command(self, text):
        try:
            self.session.command(text)
        except SessionError as error:
            raise BenchError(f"{self.setting}: {error}") from None

    def start(self, band, vtune, step, stop, pause):
        """A transient from the operating point, held at `pause`. A resumed transient is always
        held again before its stop time, since ngspice aborted a resumed run that reached it."""
        self.setting = f"band {band} at {vtune:.4f} V"
        for bit in (3, 2, 1, 0):
            self.command(f"alter vband{bit} dc = {self.vdd if band >> bit & 1 else 0}")
        self.command(f"alter vtune dc = {vtune:.6f}")
        self.command(f"stop when time > {pause:.6g}")
        self.command(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        self.runs += 1

    def resume(self, pause):
        self.command("delete all")
        self.command(f"stop when time > {pause:.6g}")
        self.command("resume")

    def tune(self, vtune):
        self.setting += f", then {vtune:.4f} V"
        self.command(f"alter vtune dc = {vtune:.6f}")

    def read(self, vectors):
        try:
            return [self.session.vector("time")] + [self.session.vector(name) for name in vectors]
        except SessionError as error:
            raise BenchError(f"{self.setting}: {error}") from None

    def end(self):
        self.command("delete all")
        self.command("destroy all")

    def frequency(self, band, vtune, guess=TARGET_HZ, retry=True):
        key = (band, round(vtune, 6))
        if key in self.measured:
            return self.measured[key]
        step = 1 / (guess * SEARCH_STEPS_PER_CYCLE)
        self.start(band, vtune, step, (SEARCH_SKIP + SEARCH_CYCLES + 2) / guess,
                   pause=(QUICK_SKIP + QUICK_CYCLES + 1) / guess)
        time, clock = self.read(["v(ck0)"])
        try:
            quick = measure.frequency(time, clock, self.vdd / 2, skip=QUICK_SKIP)
        except ValueError:
            quick = None
        if quick is not None and abs(np.log(quick / TARGET_HZ)) > QUICK_MARGIN:
            self.end()
            self.measured[key] = quick
            return quick

        self.resume(pause=(SEARCH_SKIP + SEARCH_CYCLES + 1) / guess)
        time, clock = self.read(["v(ck0)"])
        self.end()
        try:
            self.measured[key] = measure.frequency(time, clock, self.vdd / 2, skip=SEARCH_SKIP)
        except ValueError as error:
            # a band far below the target runs once more, three times as long
            if retry and "too few" in str(error):
                return self.frequency(band, vtune, guess / 3, retry=False)
            raise BenchError(f"band {band} at {vtune:.4f} V: {error}") from None
        return self.measured[key]


def search_band(ring, vdd):
    """The band that the logic's search keeps at N = 16, from the ring's frequency at the
    edges of the narrow window."""
    low, high = (tap * fit.scale(vdd) for tap in fit.NARROW)

    def reading(band):
        if ring.frequency(band, high) < TARGET_HZ:
            return 1
        if ring.frequency(band, low) > TARGET_HZ:
            return -1
        return 0

    return fit.band_search(reading)


def lock_estimate(ring, band, vdd):
    """vtune at 800 MHz by a secant through the band's two readings nearest the target."""
    points = [(vtune, ring.frequency(band, vtune)) for (other, vtune) in list(ring.measured) if other == band]
    if len(points) < 2:
        centre = fit.VCENTER * fit.scale(vdd)
        points.append((centre, ring.frequency(band, centre)))
    try:
        vtune, slope = spacing.secant_vtune(points, TARGET_HZ)
    except spacing.SpacingError as fault:
        raise BenchError(f"band {band}: {fault}") from None
    return float(np.clip(vtune, 0.0, vdd)), slope


def spacing_run(ring, band, vtune, slope, vdd):
    """The run whose last divider cycle gives the spacing. vtune is corrected inside it until
    the measured cycles run within FREQUENCY_TOLERANCE of 800 MHz, and the measured cycles
    start at least SETTLE_CYCLES after the operating point and RETUNE_CYCLES after the last
    correction."""
    period = 1 / TARGET_HZ
    window = (MEASURED_CYCLES + 1.5) * period
    longest = (SETTLE_CYCLES + TUNE_STEPS * RETUNE_CYCLES + 1) * period + (TUNE_STEPS + 1) * window
    phases = range(spacing.PHASES)
    names = [f"v(ck{phase})" for phase in phases] + [f"v(r{phase})" for phase in phases] + ["v(fb)"]
    tunes = []

    def retune(frequency, now):
        nonlocal vtune
        if len(tunes) == TUNE_STEPS:
            raise BenchError(f"{ring.setting}: {frequency / 1e6:.3f} MHz after {TUNE_STEPS} corrections of vtune, "
                             f"over {FREQUENCY_TOLERANCE:.1%} from {TARGET_HZ / 1e6:g} MHz")
        vtune = float(np.clip(vtune + np.log(TARGET_HZ / frequency) / slope, 0.0, vdd))
        ring.tune(vtune)
        tunes.append(now)
        return now + RETUNE_CYCLES * period

    # first correction, from the period that the first cycles tend to
    ring.start(band, vtune, MAX_STEP, longest, pause=CHECK_CYCLES * period)
    time, clock = ring.read(["v(ck0)"])
    periods = np.diff(measure.crossings(time, clock, vdd / 2))[2:]
    try:
        first = 1 / spacing.settled_period(periods)
    except spacing.SpacingError as fault:
        raise BenchError(f"{ring.setting}: {fault}") from None
    begin = SETTLE_CYCLES * period
    if abs(first / TARGET_HZ - 1) > FREQUENCY_TOLERANCE / 2:
        begin = max(begin, retune(first, time[-1]))

    # measured cycles, corrected again while they miss the tolerance
    while True:
        ring.resume(pause=begin + window)
        time, *waves = ring.read(names)
        clocks, nodes = waves[:8], waves[8:16]
        try:
            edges = spacing.phase_edges(time, clocks, vdd / 2, start=begin)
            deviations, measured_period = spacing.spacing(edges, cycles=MEASURED_CYCLES)
        except spacing.SpacingError as fault:
            raise BenchError(f"{ring.setting}: {fault}") from None
        frequency = 1 / measured_period
        if abs(frequency / TARGET_HZ - 1) <= FREQUENCY_TOLERANCE:
            break
        begin = retune(frequency, time[-1])
    ring.end()
    return {"time": time, "clocks": clocks, "nodes": nodes, "feedback": waves[16], "begin": begin,
            "edges": edges, "deviations": deviations, "period": measured_period, "vtune": vtune,
            "extrapolated_mhz": first / 1e6, "tunes": len(tunes)}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    env = environment()
    vdd = env["vdd"]
    ring = Ring(env)

    band = search_band(ring, vdd)
    estimate, slope = lock_estimate(ring, band, vdd)
    searched = cpu_seconds()
    readings = ring.runs

    run = spacing_run(ring, band, estimate, slope, vdd)
    deviations, measured_period, vtune = run["deviations"], run["period"], run["vtune"]
    try:
        error, cycle, pair = spacing.worst(deviations)
        # the ring nodes alone, and each buffer's delay, to part the stages from the buffers
        ring_edges = spacing.phase_edges(run["time"], run["nodes"], vdd / 2, start=run["begin"])
        ring_deviations, _ = spacing.spacing(ring_edges, cycles=MEASURED_CYCLES)
        ring_error = spacing.worst(ring_deviations)[0]
        delays = spacing.buffer_delays(ring_edges, run["edges"])
    except spacing.SpacingError as fault:
        raise BenchError(f"{ring.setting}: {fault}") from None
    mean_pair = deviations.mean(axis=0)
    divided = measure.crossings(run["time"], run["feedback"], vdd / 2)
    if len(divided) == 0:
        raise BenchError(f"{ring.setting}: no divider output edge in {run['time'][-1] * 1e9:.1f} ns")

    figures = [
        ("spacing_error_ps", error * 1e12, 4),
        ("worst_pair", pair, 0),
        ("worst_cycle", cycle, 0),
        ("period_ps", measured_period * 1e12, 3),
        ("band", band, 0),
        ("vtune_v", vtune, 5),
        ("lock_offset_mv", (vtune - fit.VCENTER * fit.scale(vdd)) * 1e3, 2),
        ("frequency_mhz", 1e-6 / measured_period, 4),
        ("estimate_v", estimate, 5),
        ("extrapolated_mhz", run["extrapolated_mhz"], 4),
        ("tune_steps", run["tunes"], 0),
        ("search_runs", readings, 0),
        ("mean_error_ps", float(np.abs(mean_pair).max()) * 1e12, 4),
        ("ring_error_ps", ring_error * 1e12, 4),
        ("buffer_delay_ps", float(delays.mean()) * 1e12, 3),
        ("buffer_sigma_ps", float(delays.std(ddof=1)) * 1e12, 4),
        ("feedback_edges", len(divided), 0),
        ("measured_from_ns", run["begin"] * 1e9, 3),
        ("cycle_spread_ps", float((deviations.max(axis=0) - deviations.min(axis=0)).max()) * 1e12, 4),
        ("search_cpu_s", searched, 1),
        ("cpu_s", cpu_seconds(), 1),
    ]
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")
    print("mean deviation by pair, ps: " + " ".join(f"ck{k}-ck{(k + 1) % 8} {value * 1e12:+.3f}"
                                                   for k, value in enumerate(mean_pair)))
    ring.session.close()


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ring: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"bench_cpu_s = {process_cpu():.0f}")
