#!/usr/bin/env python3
"""Phase spacing bench: ring_vco and phase_buffers at 800 MHz with their loop loads, one
mismatch sample a run, at the band and vtune that the loop would use."""

import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk import fit, kit, measure, spacing  # noqa: E402
from traclk.ngspice import Session, SessionError  # noqa: E402

RATIO = 16
TARGET_HZ = RATIO * fit.REFERENCE_HZ
FREQUENCY_TOLERANCE = 1e-3
SEARCH_STEPS = 6
SEARCH_CYCLES = 6
SEARCH_SKIP = 3
SEARCH_STEPS_PER_CYCLE = 50
# the finer step of the spacing run moves the frequency by about 0.15 %
SPACING_TOLERANCE = 3e-3
# the spacing still moves by 1.4 ps over the first 12 cycles from the operating point
SETTLE_CYCLES = 16
# one whole divider cycle, since the divider's load on ck0 changes with its state
MEASURED_CYCLES = RATIO
# spacing within 0.02 ps of a run at 5 ps
MAX_STEP = 10e-12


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
        ".options method=trap rshunt=1e12",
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

    def run(self, band, vtune, stop, step, vectors):
        """One transient from the operating point, returning time and the named vectors."""
        commands = [f"alter vband{bit} dc = {self.vdd if band >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]
        commands += [f"alter vtune dc = {vtune:.6f}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"]
        try:
            for command in commands:
                self.session.command(command)
            data = [self.session.vector("time")] + [self.session.vector(name) for name in vectors]
            self.session.command("destroy all")
        except SessionError as error:
            raise BenchError(f"band {band} at {vtune:.4f} V: {error}") from None
        return data

    def frequency(self, band, vtune, guess=TARGET_HZ, retry=True):
        key = (band, round(vtune, 6))
        if key not in self.measured:
            step = 1 / (guess * SEARCH_STEPS_PER_CYCLE)
            stop = (SEARCH_SKIP + SEARCH_CYCLES + 1) / guess
            time, clock = self.run(band, vtune, stop, step, ["v(ck0)"])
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


def lock_vtune(ring, band, vdd):
    """vtune at which the band runs at 800 MHz, by secant steps on the log of frequency."""
    points = sorted((vtune, ring.frequency(band, vtune)) for (other, vtune) in ring.measured if other == band)
    if len(points) < 2:
        centre = fit.VCENTER * fit.scale(vdd)
        points = sorted(points + [(centre, ring.frequency(band, centre))])
    for _ in range(SEARCH_STEPS):
        nearest = sorted(points, key=lambda point: abs(np.log(point[1] / TARGET_HZ)))[:2]
        (v1, f1), (v2, f2) = nearest
        if abs(f1 / TARGET_HZ - 1) < FREQUENCY_TOLERANCE:
            return v1, f1
        if f1 == f2:
            raise BenchError(f"band {band} runs at {f1 / 1e6:.2f} MHz at both {v1:.4f} and {v2:.4f} V")
        vtune = v1 + (np.log(TARGET_HZ) - np.log(f1)) * (v2 - v1) / (np.log(f2) - np.log(f1))
        vtune = float(np.clip(vtune, 0.0, vdd))
        points.append((vtune, ring.frequency(band, vtune)))
    raise BenchError(f"band {band}: no vtune within {FREQUENCY_TOLERANCE:.1%} of {TARGET_HZ / 1e6:g} MHz "
                     f"after {SEARCH_STEPS} steps, nearest {nearest[0][1] / 1e6:.3f} MHz at {nearest[0][0]:.4f} V")


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def main():
    env = environment()
    vdd = env["vdd"]
    ring = Ring(env)

    band = search_band(ring, vdd)
    vtune, found = lock_vtune(ring, band, vdd)
    searched = cpu_seconds()

    period = 1 / found
    stop = (SETTLE_CYCLES + MEASURED_CYCLES + 1) * period
    phases = range(spacing.PHASES)
    names = [f"v(ck{phase})" for phase in phases] + [f"v(r{phase})" for phase in phases] + ["v(fb)"]
    time, *waves = ring.run(band, vtune, stop, MAX_STEP, names)
    clocks, nodes, feedback = waves[:8], waves[8:16], waves[16]
    start = SETTLE_CYCLES * period
    try:
        edges = spacing.phase_edges(time, clocks, vdd / 2, start=start)
        deviations, measured_period = spacing.spacing(edges, cycles=MEASURED_CYCLES)
        error, cycle, pair = spacing.worst(deviations)
        # the ring nodes alone, and each buffer's delay, to part the stages from the buffers
        ring_edges = spacing.phase_edges(time, nodes, vdd / 2, start=start)
        ring_deviations, _ = spacing.spacing(ring_edges, cycles=MEASURED_CYCLES)
        ring_error = spacing.worst(ring_deviations)[0]
        delays = np.array([np.mean([clock[clock > node][0] - node for node in ring_edges[phase][:-2]])
                           for phase, clock in enumerate(edges)])
    except spacing.SpacingError as fault:
        raise BenchError(f"band {band} at {vtune:.4f} V: {fault}") from None
    mean_pair = deviations.mean(axis=0)
    divided = measure.crossings(time, feedback, vdd / 2)
    if len(divided) == 0:
        raise BenchError(f"band {band} at {vtune:.4f} V: no divider output edge in {stop * 1e9:.1f} ns")
    if abs(1 / (measured_period * TARGET_HZ) - 1) > SPACING_TOLERANCE:
        raise BenchError(f"band {band} at {vtune:.4f} V runs at {1e-6 / measured_period:.3f} MHz in the "
                         f"spacing run, over {SPACING_TOLERANCE:.1%} from {TARGET_HZ / 1e6:g} MHz")

    figures = [
        ("spacing_error_ps", error * 1e12, 4),
        ("worst_pair", pair, 0),
        ("worst_cycle", cycle, 0),
        ("period_ps", measured_period * 1e12, 3),
        ("band", band, 0),
        ("vtune_v", vtune, 5),
        ("lock_offset_mv", (vtune - fit.VCENTER * fit.scale(vdd)) * 1e3, 2),
        ("frequency_mhz", 1e-6 / measured_period, 4),
        ("search_mhz", found / 1e6, 4),
        ("search_runs", len(ring.measured), 0),
        ("mean_error_ps", float(np.abs(mean_pair).max()) * 1e12, 4),
        ("ring_error_ps", ring_error * 1e12, 4),
        ("buffer_delay_ps", float(delays.mean()) * 1e12, 3),
        ("buffer_sigma_ps", float(delays.std(ddof=1)) * 1e12, 4),
        ("feedback_edges", len(divided), 0),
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
