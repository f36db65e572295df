#!/usr/bin/env python3
"""Figures of the pump bench from the waveforms and ring gain that benches/blocks/pump.sp writes."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk import spur  # noqa: E402

POINTS = (("0p55", "lock_low.txt"), ("0p875", "lock_mid.txt"), ("1p20", "lock_high.txt"))
SETTLE = 2
CYCLES = 4


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise ValueError("SIGNOFF_DIR is not set; run this script through signoff")
    folder = Path(folder)

    # a mismatch sample runs no ring, so it gives no spur
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    kvco = None
    if not sample:
        kvco = spur.read_figures(folder / "ring.txt").get("kvco_hz_per_v")
        if kvco is None:
            raise ValueError(f"{folder / 'ring.txt'}: no kvco_hz_per_v")

    runs = {name: spur.lock_run(folder / file, SETTLE, CYCLES) for name, file in POINTS}
    late = spur.lock_run(folder / "lock_late.txt", SETTLE, CYCLES)
    for run in (*runs.values(), late):
        spur.check_settled(run.charges)

    # pump gain from the run with the feedback late, against the aligned run at mid
    aligned = runs["0p875"]
    gain = spur.pump_gain(aligned.charge, late.charge, late.skew - aligned.skew)

    figures = [("pump_ua", gain * 1e6)]
    if kvco is not None:
        figures.append(("kvco_mhz_per_v", kvco / 1e6))
    errors, spurs = [], []
    for name, _ in POINTS:
        run = runs[name]
        # the bench's own driver skew at the pfd inputs is part of the edge times there
        error = spur.implied_error(run.charge, gain) + run.skew
        errors.append(error)
        figures += [
            (f"qnet_fc_{name}", run.charge * 1e15),
            (f"error_ps_{name}", error * 1e12),
            (f"vrep_error_mv_{name}", abs(run.vrep_error) * 1e3),
            (f"ripple_uv_{name}", run.ripple * 1e6),
        ]
        if kvco is not None:
            spurs.append(spur.spur_dbc(kvco, run.ripple, run.frequency))
            figures.append((f"spur_dbc_{name}", spurs[-1]))
    figures.append(("phase_error_ps", max(abs(error) for error in errors) * 1e12))
    if spurs:
        figures.append(("spur_dbc", max(spurs)))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, KeyError, OSError) as error:
        print(f"pump_post: {error}", file=sys.stderr)
        sys.exit(1)
