"""Verdict of the loop bench from its lock search, settling run, step run and static phase
error run: `locked`, and the static phase error and power, which stand only on a locked run."""

import math

import numpy as np

from traclk import measure

DRIFT_LIMIT = 2e-12
ENVELOPE_MARGIN = 100e-12
SIGN_THRESHOLD = 50e-12


def judge_step(step, model_errors, margin=ENVELOPE_MARGIN):
    """The step run passes on its count, its correction both ways and an error inside the
    envelope of the loop model's response from the same start. Without the model's errors
    it fails, since no other envelope stands for the model."""
    step["reference"] = "loop model" if model_errors is not None else "none, as the loop model failed"
    if model_errors is None:
        step["enveloped"] = False
        step["agreement"] = None
    else:
        step["enveloped"] = measure.within_envelope(step["errors"], model_errors, margin)
        step["agreement"] = measure.step_error_pct(model_errors, step["errors"])
    step["passed"] = bool(step["count_ok"] and step["up_ok"] and step["down_ok"] and step["enveloped"])
    return step


def corrections(errors, steps, threshold=SIGN_THRESHOLD):
    """Whether the first, late edge pumped vctrl up and every early edge pumped it down, and
    how many edges were early, from the change of vctrl across each comparison."""
    errors = np.asarray(errors, dtype=float)
    steps = np.asarray(steps, dtype=float)
    if len(errors) == 0 or len(errors) != len(steps):
        raise ValueError(f"{len(errors)} errors against {len(steps)} vctrl changes")
    late = errors >= threshold
    early = errors <= -threshold
    return {
        "up_ok": bool(late[0] and np.all(steps[late] > 0)),
        "down_ok": bool(np.any(early) and np.all(steps[early] < 0)),
        "early_edges": int(np.count_nonzero(early)),
    }


def verdict(search, settle, step, spe, drift_limit=DRIFT_LIMIT):
    """`locked` is 1 only when the search found its point, the settling run locked and
    settled, the static phase error run locked with its drift accepted, and the step run
    passed. The static phase error and the power are nan unless every run they stand on
    held: the search, the settling run and the static phase error run."""
    reasons = []
    if not search["found"]:
        reasons.append("the lock search found no point within its tolerance")
    if not settle["locked"]:
        reasons.append("the settling run did not lock")
    if not abs(settle["drift"]) <= drift_limit:
        reasons.append(f"the settling run still moves {settle['drift'] * 1e12:.2f} ps between its last two "
                       f"ten-cycle means, over the {drift_limit * 1e12:g} ps allowed")
    if not spe["locked"]:
        reasons.append("the static phase error run did not hold lock")
    if not abs(spe["drift"]) <= drift_limit:
        reasons.append(f"the static phase error run moves {spe['drift'] * 1e12:.2f} ps between cycles 11 to 20 "
                       f"and 21 to 30, over the {drift_limit * 1e12:g} ps allowed")
    figures_stand = not reasons
    if not step["passed"]:
        reasons.append("the step run failed its count, its correction or the model's envelope")
    return {
        "locked": int(not reasons),
        "phase_error_ps": abs(spe["error"]) * 1e12 if figures_stand else math.nan,
        "power_mw": spe["power"] * 1e3 if figures_stand else math.nan,
        "reasons": reasons,
    }
