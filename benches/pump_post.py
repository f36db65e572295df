#!/usr/bin/env python3
"""Figures of the pump bench from the waveforms and ring gain that benches/blocks/pump.sp writes."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk import spur  # noqa: E402

# name, file and the cycles of settling before the averaged ones; each run in
# benches/blocks/pump.sp lasts just past its window. From the operating point, vrep's offset
# from vctrl settles within three cycles at 0.55 and 0.875 V and more slowly at 1.20 V; with
# these windows every error is within 0.26 ps of a settled run's at the same step control,
# over the corners and the 20 samples (doc/notes/charge_pump-lock-bench-cpu.md).
POINTS = (("0p55", "lock_low.txt", 3), ("0p875", "lock_mid.txt", 3), ("1p20", "lock_high.txt", 5))
# the late run's charge rises for five cycles (seven at ss); cycles three and four give the
# gain within 0.2 % of a settled run's at tt and 2.6 % low at ss, where the errors are smaller
LATE = ("lock_late.txt", 3)
# at reltol 2e-5 single cycles agree within about 0.01 fC, so two cycles make the mean
CYCLES = 2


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

    runs = {name: spur.lock_run(folder / file, settle, CYCLES) for name, file, settle in POINTS}
    late = spur.lock_run(folder / LATE[0], LATE[1], CYCLES)
    for run in (*runs.values(), late):
        spur.check_settled(run.charges)

    # pump gain from the run with the feedback late, against the aligned run at mid
    aligned = runs["0p875"]
    gain = spur.pump_gain(aligned.charge, late.charge, late.skew - aligned.skew)

    figures = [("pump_ua", gain * 1e6)]
    if kvco is not None:
        figures.append(("kvco_mhz_per_v", kvco / 1e6))
    errors, spurs = [], []
    for name, _, _ in POINTS:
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
