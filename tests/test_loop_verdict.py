import math

import numpy as np
import pytest

from traclk import loop_verdict, measure


def runs():
    search = {"found": True}
    settle = {"locked": True, "drift": 0.4e-12}
    step = {"passed": True}
    spe = {"locked": True, "drift": -0.9e-12, "error": -12.3e-12, "power": 7.1e-3}
    return search, settle, step, spe


def test_locked_run_gives_its_figures():
    result = loop_verdict.verdict(*runs())
    assert result["locked"] == 1
    assert result["phase_error_ps"] == pytest.approx(12.3)
    assert result["power_mw"] == pytest.approx(7.1)
    assert result["reasons"] == []


@pytest.mark.parametrize("run, key, value", [
    (0, "found", False),
    (1, "locked", False),
    (1, "drift", 2.1e-12),
    (1, "drift", -2.1e-12),
    (1, "drift", math.nan),
    (3, "locked", False),
    (3, "drift", 2.1e-12),
    (3, "drift", -2.1e-12),
    (3, "drift", math.nan),
])
def test_each_failing_run_alone_voids_lock_and_figures(run, key, value):
    parts = runs()
    parts[run][key] = value
    result = loop_verdict.verdict(*parts)
    assert result["locked"] == 0
    assert math.isnan(result["phase_error_ps"])
    assert math.isnan(result["power_mw"])
    assert len(result["reasons"]) == 1


def test_failed_step_voids_lock_only():
    parts = runs()
    parts[2]["passed"] = False
    result = loop_verdict.verdict(*parts)
    assert result["locked"] == 0
    assert result["phase_error_ps"] == pytest.approx(12.3)


def test_drift_at_the_limit_is_accepted():
    parts = runs()
    parts[3]["drift"] = 2e-12
    assert loop_verdict.verdict(*parts)["locked"] == 1


def step_run(errors, steps):
    step = {"errors": np.asarray(errors), "count_ok": True}
    step.update(loop_verdict.corrections(errors, steps))
    return step


MODEL = np.array([1000, 800, 500, 200, -50, -150, -120, -60, -20, 0, 5, 10, 8, 4, 0, -2, -3, -1, 0, 0]) * 1e-12
STEPS = np.array([1, 1, 1, 1, 0, -1, -1, -1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]) * 1e-3


def test_step_passes_inside_the_model_envelope():
    step = loop_verdict.judge_step(step_run(MODEL + 20e-12, STEPS), MODEL)
    assert step["passed"] and step["enveloped"]
    assert step["agreement"] == pytest.approx(measure.step_error_pct(MODEL, MODEL + 20e-12))


def test_step_fails_without_the_model():
    step = loop_verdict.judge_step(step_run(MODEL, STEPS), None)
    assert not step["passed"]
    assert step["agreement"] is None


def test_step_fails_outside_the_envelope():
    errors = MODEL.copy()
    errors[3] = 1150e-12
    assert not loop_verdict.judge_step(step_run(errors, STEPS), MODEL)["passed"]


def test_envelope_of_a_model_that_is_not_monotone():
    model = np.array([1000, 100, -400, 50]) * 1e-12
    # 450 ps at the second cycle lies inside the envelope of the later -400 ps
    assert measure.within_envelope(np.array([900, 450, -300, 100]) * 1e-12, model, 100e-12)
    assert not measure.within_envelope(np.array([900, 450, -300, 151]) * 1e-12, model, 100e-12)


def test_step_fails_on_a_wrong_correction_sign():
    steps = STEPS.copy()
    steps[0] = -1e-3
    assert not loop_verdict.judge_step(step_run(MODEL, steps), MODEL)["passed"]
    steps = STEPS.copy()
    steps[6] = 1e-3
    assert not loop_verdict.judge_step(step_run(MODEL, steps), MODEL)["passed"]


def test_step_fails_without_an_early_edge():
    errors = np.abs(MODEL)
    step = step_run(errors, np.abs(STEPS))
    assert step["early_edges"] == 0 and not step["down_ok"]


def test_step_fails_on_a_wrong_count():
    step = step_run(MODEL, STEPS)
    step["count_ok"] = False
    assert not loop_verdict.judge_step(step, MODEL)["passed"]


def test_corrections_refuse_unequal_lengths():
    with pytest.raises(ValueError):
        loop_verdict.corrections(MODEL, STEPS[:-1])
