#!/usr/bin/env python3
"""Oscillator range bench: every band of ring_vco over the control range, through phase_buffers."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk.measure import band_overlap_pct, crossings, frequency, largest_step_pct, smallest_step_pct  # noqa: E402
from traclk import kit  # noqa: E402
from traclk.block_fit import ring_step  # noqa: E402
from traclk.ngspice import process_cpu  # noqa: E402
from traclk.waveform import read_wrdata  # noqa: E402

BANDS = range(16)
VTUNE_MID = 0.875
VTUNE_LOW = 0.45
VTUNE_HIGH = 1.30
KVCO_STEP = 0.05
FIXED_BAND = 8
TARGET_HZ = 800e6
CYCLES = 5
SKIP = 3
RUN_LIMIT = 3


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def circuit(vdd):
    lines = [
        "vsupply vdd 0 {vdd}",
        "vring vdd_ring 0 {vdd}",
        "vbuffers vdd_buffers 0 {vdd}",
        f"vtune vtune 0 {VTUNE_MID}",
        "vband3 band3 0 0",
        "vband2 band2 0 0",
        "vband1 band1 0 0",
        "vband0 band0 0 0",
        "",
        "xbias vdd ibias_pump ibias_ring vdd 0 bias",
        "xpumpload ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "",
        "xring vtune band3 band2 band1 band0 ibias_ring vdd r0 r1 r2 r3 r4 r5 r6 r7 vdd_ring 0 ring_vco",
        "xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd_buffers 0 phase_buffers",
        "",
        "* one edge in flight at the start, so the bias never sees the enable step",
        ".ic v(r0)={vdd} v(r5)=0 v(r2)={vdd} v(r7)=0 v(r4)=0 v(r1)={vdd} v(r6)=0 v(r3)={vdd}",
        "",
        "* placement mux load on every phase",
    ]
    for k in range(8):
        lines.append(f"cload{k} ck{k} 0 50f")
        lines.append(f"xload{k} ck{k} 0 0 vdd vdd mux{k} sky130_fd_sc_hd__inv_1")
    return "\n".join(lines)


def integral(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], whole cycles given by the caller."""
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], value[keep]
    return float(((v[1:] + v[:-1]) / 2 * (t[1:] - t[:-1])).sum())


def band_levels(band, vdd):
    return [(f"vband{bit}", vdd if band >> bit & 1 else 0.0) for bit in (3, 2, 1, 0)]


def simulate(name, points, vdd, power=False):
    """Runs every (band, vtune, guess_hz) point in one ngspice process; returns {point: Hz}."""
    work = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")

    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    files = []
    for index, (band, vtune, guess) in enumerate(points):
        for source, level in band_levels(band, vdd):
            control.append(f"alter {source} dc = {level:g}")
        control.append(f"alter vtune dc = {vtune:.5g}")
        step = ring_step(guess, float(environment("SIGNOFF_TEMP")))
        stop = RUN_LIMIT * (CYCLES + SKIP + 1) / guess
        control.append(f"tran {step:.4g} {stop:.4g} 0 {step:.4g}")
        wave = work / f"{name}_{index}.txt"
        files.append(wave)
        vectors = "v(r0) v(ck0)"
        if power:
            vectors += " i(vring) i(vbuffers)"
        control.append(f"wrdata {wave} {vectors}")
        control.append("destroy all")

    # every run stops at the edge that completes its count, and its stop time only bounds a ring that is
    # slower than its guess
    deck = work / f"{name}.sp"
    deck.write_text("\n".join([
        f"vco sweep {name}",
        f".include {header}",
        f".include {netlist}",
        kit.inverter(BenchError),
        "",
        circuit(vdd),
        "",
        f".meas tran last_edge when v(ck0)={vdd / 2:g} rise={SKIP + CYCLES + 1}",
        ".options autostop klu",
        ".control",
        *control,
        # quit before batch mode measures the emptied plot once more, which it reports as an error
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    for wave in files:
        wave.unlink(missing_ok=True)

    log = work / f"{name}.log"
    with log.open("w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, stdout=handle,
                                stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise BenchError(f"ngspice failed on {deck}: {detail} (log {log})")

    measured = {}
    for point, wave in zip(points, files):
        try:
            data = read_wrdata(wave)
            count = len(crossings(data["time"], data["v(ck0)"], vdd / 2))
            if count < SKIP + CYCLES + 1:
                raise ValueError(f"{count} rising edges of ck0 in {data['time'][-1] * 1e9:.1f} ns, "
                                 f"{SKIP + CYCLES + 1} needed")
            ring = frequency(data["time"], data["v(r0)"], vdd / 2, skip=SKIP)
            clock = frequency(data["time"], data["v(ck0)"], vdd / 2, skip=SKIP)
        except (ValueError, KeyError) as error:
            raise BenchError(f"band {point[0]} at vtune {point[1]:.3f} V: {error}") from None
        if abs(clock / ring - 1) > 0.01:
            raise BenchError(f"band {point[0]} at vtune {point[1]:.3f} V: ck0 runs at "
                             f"{clock / 1e6:.1f} MHz but r0 at {ring / 1e6:.1f} MHz")
        measured[point[:2]] = clock
        if power:
            edges = crossings(data["time"], data["v(r0)"], vdd / 2)[SKIP:]
            for supply in ("vring", "vbuffers"):
                charge = -integral(data["time"], data[f"i({supply})"], edges[0], edges[-1])
                measured[(supply, point[:2])] = charge / (edges[-1] - edges[0]) * vdd
    return measured


def crossing(curve, target):
    """vtune at which a monotonic (vtune, Hz) curve reaches target, by linear interpolation."""
    curve = sorted(curve)
    for (v1, f1), (v2, f2) in zip(curve, curve[1:]):
        if min(f1, f2) <= target <= max(f1, f2) and f1 != f2:
            return v1 + (target - f1) * (v2 - v1) / (f2 - f1)
    (v1, f1), (v2, f2) = (curve[0], curve[1]) if target < curve[0][1] else (curve[-2], curve[-1])
    return v1 + (target - f1) * (v2 - v1) / (f2 - f1)


def main():
    vdd = float(environment("SIGNOFF_VDD"))
    tap_low = 0.55 * vdd / 1.8
    tap_high = 1.20 * vdd / 1.8

    # end bands at mid control, then the rest with run lengths from the capacitance law
    mid = simulate("ends", [(0, VTUNE_MID, 300e6), (15, VTUNE_MID, 800e6)], vdd)
    slowest, fastest = mid[(0, VTUNE_MID)], mid[(15, VTUNE_MID)]

    def band_guess(band):
        return 0.9 / (1 / fastest + (15 - band) / 15 * (1 / slowest - 1 / fastest))

    mid.update(simulate("mid", [(band, VTUNE_MID, band_guess(band)) for band in BANDS[1:-1]], vdd))
    at_mid = {band: mid[(band, VTUNE_MID)] for band in BANDS}

    # drift taps and the ends of the control range, each run as long as its expected period needs
    def guess(band, vtune):
        return at_mid[band] * math.exp(-0.8 * max(VTUNE_MID - vtune, 0))

    points = [(band, v) for band in BANDS for v in (tap_low, tap_high)]
    points += [(FIXED_BAND, VTUNE_MID - KVCO_STEP), (FIXED_BAND, VTUNE_MID + KVCO_STEP),
               (0, 0.0), (0, VTUNE_LOW), (15, VTUNE_HIGH)]
    sweep = simulate("sweep", [(band, v, guess(band, v)) for band, v in points], vdd)
    sweep.update(mid)

    # range and overlap between the drift taps
    low = {band: sweep[(band, tap_low)] for band in BANDS}
    high = {band: sweep[(band, tap_high)] for band in BANDS}
    for band in BANDS:
        if not low[band] < at_mid[band] < high[band]:
            raise BenchError(f"band {band} does not rise with vtune: {low[band] / 1e6:.1f}, "
                             f"{at_mid[band] / 1e6:.1f}, {high[band] / 1e6:.1f} MHz")
    overlap = band_overlap_pct([(low[band], high[band]) for band in BANDS])
    mid_frequencies = [at_mid[band] for band in BANDS]
    kvco = (sweep[(FIXED_BAND, VTUNE_MID + KVCO_STEP)] - sweep[(FIXED_BAND, VTUNE_MID - KVCO_STEP)]) \
        / (2 * KVCO_STEP) / at_mid[FIXED_BAND]

    # preset band for 800 MHz, checked with one more run that also gives the power
    preset = min(BANDS, key=lambda band: abs(at_mid[band] - TARGET_HZ))
    curve = [(tap_low, low[preset]), (VTUNE_MID, at_mid[preset]), (tap_high, high[preset])]
    estimate = min(max(crossing(curve, TARGET_HZ), 0.0), vdd)
    check = simulate("preset", [(preset, estimate, TARGET_HZ)], vdd, power=True)
    curve.append((estimate, check[(preset, estimate)]))
    vtune_800 = crossing(curve, TARGET_HZ)

    # band table for the model fit
    with open(Path(environment("SIGNOFF_DIR")) / "bands.csv", "w") as table:
        table.write("band,vtune_v,f_mhz\n")
        for (band, vtune), value in sorted((key, value) for key, value in sweep.items()
                                           if isinstance(key[0], int)):
            table.write(f"{band},{vtune:.4f},{value / 1e6:.3f}\n")

    figures = [
        ("fmin_mhz", low[0] / 1e6),
        ("fmax_mhz", high[15] / 1e6),
        ("overlap_pct", overlap),
        ("step_max_pct", largest_step_pct(mid_frequencies)),
        ("step_min_pct", smallest_step_pct(mid_frequencies)),
        ("f_vtune0_mhz", sweep[(0, 0.0)] / 1e6),
        ("f_fixed_mhz", at_mid[FIXED_BAND] / 1e6),
        ("kvco_frac_per_v", kvco),
        ("fmin_full_mhz", sweep[(0, VTUNE_LOW)] / 1e6),
        ("fmax_full_mhz", sweep[(15, VTUNE_HIGH)] / 1e6),
        ("preset_band", preset),
        ("vtune_800_v", vtune_800),
        ("ring_mw", check[("vring", (preset, estimate))] * 1e3),
        ("buffers_mw", check[("vbuffers", (preset, estimate))] * 1e3),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"vco: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"bench_cpu_s = {process_cpu():.0f}")
