#!/usr/bin/env python3
"""Loop model bench: fits the model to the cells at one corner, then gives the loop's bandwidth,
phase margin and temperature ramp from the model."""

import argparse
import json
import math
import os
import shlex
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk import fit as fitting  # noqa: E402
from traclk import model_loop  # noqa: E402
from traclk import noise  # noqa: E402
from traclk.ngspice import process_cpu  # noqa: E402
from traclk.block_fit import TEMPERATURES, BlockFitError, block_fit  # noqa: E402

FIXED_BAND = 8
STEP_RATIO = 16
STEP_CYCLES = 20


class BenchError(RuntimeError):
    pass


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
        }
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run this bench through signoff") from None


def jitter_budget(fit, lock):
    """Jitter estimate by source at N = 16, from the fitted loop and the ring's lock point."""
    loop = fit["loop"]
    fitted = noise.Loop(pump_current=STEP_RATIO * (loop["unit_up"] + loop["unit_down"]) / 2,
                        kvco=lock["kvco"], r1=loop["r1"], c1=loop["c1"], c2=loop["c2"], r3=loop["r3"],
                        c3=loop["c3"], ratio=STEP_RATIO)
    return noise.budget(fitted, band=lock["band"], vtune=lock["vtune"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--fit-out", type=Path, help="also write the fit to this file")
    parser.add_argument("--fit-only", action="store_true", help="stop after the fit")
    options = parser.parse_args()
    env = environment()
    folder = env["folder"]

    fit, currents, fit_cpu = block_fit(env)
    command = " ".join(shlex.quote(part) for part in ["python3", "benches/model.py", *sys.argv[1:]])
    made = (f"{command}, in the environment of signoff sim signoff/traclk.toml model --corner {env['corner']}, "
            "schematic")
    fitting.save(fit, folder / "fit.json", made)
    if options.fit_out:
        fitting.save(fit, options.fit_out, made)
    ring, loop = fit["ring"], fit["loop"]
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"ring_fit_error_pct = {ring['fit_error_pct']:.3f}")
    print(f"kvco_frac_per_v = {ring['k1']:.4f}")
    print(f"drift_pct = {fitting.drift_pct(ring, FIXED_BAND, ring['vcenter']):.2f}")
    print(f"drift_low_pct = {fitting.drift_pct(ring, FIXED_BAND, ring['vlow']):.2f}")
    print(f"drift_high_pct = {fitting.drift_pct(ring, FIXED_BAND, ring['vhigh']):.2f}")
    for temp in TEMPERATURES:
        hz = fitting.ring_frequency(ring, FIXED_BAND, ring["vcenter"], temp)
        print(f"f_band{FIXED_BAND}_{'m' if temp < 0 else ''}{abs(temp):.0f}c_mhz = {hz / 1e6:.2f}")
    for (code, direction), current in sorted(currents.items()):
        print(f"pump_{direction}_code{code}_ua = {current * 1e6:.3f}")
    pump = fit["pump"]
    print(f"pump_gain_ua = {pump['gain'] * 1e6:.3f}")
    print(f"dc_unit_up_ua = {pump['dc_unit_up'] * 1e6:.4f}")
    print(f"dc_unit_down_ua = {pump['dc_unit_down'] * 1e6:.4f}")
    print(f"unit_up_ua = {loop['unit_up'] * 1e6:.4f}")
    print(f"unit_down_ua = {loop['unit_down'] * 1e6:.4f}")
    print(f"reset_ps = {loop['reset_delay'] * 1e12:.1f}")
    print(f"r1_kohm = {loop['r1'] / 1e3:.3f}")
    print(f"c1_pf = {loop['c1'] * 1e12:.3f}")
    print(f"c2_pf = {loop['c2'] * 1e12:.4f}")
    print(f"r3_kohm = {loop['r3'] / 1e3:.3f}")
    print(f"c3_pf = {loop['c3'] * 1e12:.4f}")
    print(f"filter_fit_error_pct = {fit['filter_fit_error_pct']:.3f}")
    print(f"loop_product = {(loop['unit_up'] + loop['unit_down']) / 2 * loop['r1'] * ring['k1']:.5f}")
    if options.fit_only:
        return

    # bandwidth and margin, with the linear arithmetic done twice
    try:
        results = model_loop.ac_figures(fit, folder)
    except model_loop.ModelError as error:
        raise BenchError(str(error)) from None
    for ratio, result in results.items():
        check = fitting.loop_figures(result, ratio)
        for key, tolerance in (("ugf_hz", 0.01), ("bw_hz", 0.01)):
            if abs(result[key] / check[key] - 1) > tolerance:
                raise BenchError(f"N = {ratio}: ngspice gives {key} {result[key]:.5g}, numpy {check[key]:.5g}")
        if abs(result["pm_deg"] - check["pm_deg"]) > 0.5:
            raise BenchError(f"N = {ratio}: ngspice gives {result['pm_deg']:.2f} deg, numpy {check['pm_deg']:.2f}")
        print(f"n{ratio}_band = {result['band']}")
        print(f"n{ratio}_vtune_v = {result['vtune']:.4f}")
        print(f"n{ratio}_kvco_mhz_per_v = {result['kvco'] / 1e6:.2f}")
        print(f"n{ratio}_ugf_mhz = {result['ugf_hz'] / 1e6:.4f}")
        print(f"n{ratio}_bw_mhz = {result['bw_hz'] / 1e6:.4f}")
        print(f"n{ratio}_pm_deg = {result['pm_deg']:.2f}")
    worst = fitting.worst_figures(results)
    print(f"bw_min_mhz = {worst['bw_min_hz'] / 1e6:.4f}")
    print(f"bw_max_mhz = {worst['bw_max_hz'] / 1e6:.4f}")
    print(f"pm_min_deg = {worst['pm_min_deg']:.2f}")

    # phase step as the loop bench runs it on transistors
    band = results[STEP_RATIO]["band"]
    try:
        errors = model_loop.step_response(fit, folder, band, STEP_RATIO, cycles=STEP_CYCLES)
    except model_loop.ModelError as error:
        raise BenchError(str(error)) from None
    np.savetxt(folder / "step_errors.txt", errors, header="error_s, first feedback edge 1 ns late, N = 16")
    print(f"step_first_error_ps = {errors[0] * 1e12:.1f}")
    print(f"step_error_10_ps = {errors[10] * 1e12:.1f}")
    print(f"step_last_error_ps = {errors[-1] * 1e12:.1f}")

    # jitter budget, then the temperature ramp with the logic in the loop, both ways at N = 12 and 16
    # every run goes alone, since runs side by side took up to half as much CPU again
    try:
        estimate = jitter_budget(fit, results[STEP_RATIO])
    except noise.NoiseError as error:
        raise BenchError(f"jitter budget: {error}") from None
    runs = [(ratio, cold_to_hot) for ratio in (12, 16) for cold_to_hot in (True, False)]
    try:
        model_loop.compile_models(folder)
        model_loop.compile_logic_library(folder)
        ramps = [model_loop.ramp(fit, folder, *run) for run in runs]
    except model_loop.ModelError as error:
        raise BenchError(str(error)) from None
    held, margin, records = True, math.inf, []
    for (ratio, cold_to_hot), record in zip(runs, ramps):
        tag = f"ramp_n{ratio}_{'up' if cold_to_hot else 'down'}"
        records.append({"name": tag, **record})
        print(f"{tag}_band = {record['band']}")
        if record["lock_us"] is not None:
            print(f"{tag}_lock_us = {record['lock_us']:.2f}")
        print(f"{tag}_vctrl_min_v = {record['vctrl_min']:.4f}")
        print(f"{tag}_vctrl_max_v = {record['vctrl_max']:.4f}")
        print(f"{tag}_drift_lo = {int(record['drift_lo'])}")
        print(f"{tag}_drift_hi = {int(record['drift_hi'])}")
        print(f"{tag}_drift_fit_pct = {record['drift_fit_pct']:.2f}")
        print(f"{tag}_worst_error_ps = {record['worst_error_ps']:.1f}")
        print(f"{tag}_held = {int(record['held'])}")
        if not record["settled"]:
            print(f"{tag}: the logic had not locked when the ramp began", file=sys.stderr)
        elif not record["lock_held"]:
            print(f"{tag}: locked cleared during the ramp", file=sys.stderr)
        if record["band_changed"]:
            print(f"{tag}: the band changed after lock", file=sys.stderr)
        held &= record["held"]
        margin = min(margin, record["margin_v"])
    (folder / "ramp.json").write_text(json.dumps(records, indent=2) + "\n")
    print(f"ramp_margin_v = {margin:.4f}")
    print(f"ramp_drift_pct = {fitting.drift_pct(ring, FIXED_BAND, ring['vcenter']):.2f}")
    print(f"ramp_held = {int(held)}")

    # jitter, an estimate from .noise and the ring's impulse sensitivity
    for line in estimate.lines():
        print(line)
    for name, value in estimate.figures():
        print(f"{name} = {value:.3f}")
    print(f"jitter_ps = {estimate.total_ps:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BlockFitError, fitting.FitError, model_loop.ModelError, ValueError) as failure:
        print(f"model bench: {failure}", file=sys.stderr)
        sys.exit(1)
    print(f"bench_cpu_s = {process_cpu():.0f}")
