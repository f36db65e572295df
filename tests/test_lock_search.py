import numpy as np
import pytest

from traclk import lock_search

TARGET = 800e6
RATIO = 16


def edges_at(periods):
    return np.concatenate(([10e-9], 10e-9 + np.cumsum(periods)))


def test_constant_period_reads_its_offset():
    period = 1 / (TARGET * (1 + 40e-6))
    figures = lock_search.point_figures(edges_at(np.full(3 * RATIO, period)), RATIO, TARGET)
    assert figures["error_ppm"] == pytest.approx(40.0, abs=1e-3)
    assert figures["uncertainty_ppm"] == pytest.approx(0.0, abs=1e-3)
    assert figures["drift_ppm"] == pytest.approx(0.0, abs=1e-3)
    assert figures["bound_ppm"] == pytest.approx(40.0, abs=1e-3)


def test_slow_ring_reads_negative():
    period = 1 / (TARGET * (1 - 25e-6))
    figures = lock_search.point_figures(edges_at(np.full(3 * RATIO, period)), RATIO, TARGET)
    assert figures["error_ppm"] == pytest.approx(-25.0, abs=1e-3)
    assert figures["bound_ppm"] == pytest.approx(25.0, abs=1e-3)


def test_later_half_sets_the_period_and_drift_has_the_sign_of_the_change():
    early = 1 / (TARGET * (1 - 100e-6))
    late = 1 / TARGET
    periods = np.concatenate((np.full(RATIO, early), np.full(2 * RATIO, late)))
    figures = lock_search.point_figures(edges_at(periods), RATIO, TARGET)
    assert figures["error_ppm"] == pytest.approx(0.0, abs=1e-3)
    # the ring sped up over the window
    assert figures["drift_ppm"] == pytest.approx(100.0, abs=0.1)
    periods = np.concatenate((np.full(RATIO, late), np.full(2 * RATIO, early)))
    assert lock_search.point_figures(edges_at(periods), RATIO, TARGET)["drift_ppm"] == pytest.approx(-100.0, abs=0.1)


def test_only_whole_divider_cycles_count():
    period = 1 / TARGET
    periods = np.concatenate((np.full(3 * RATIO, period), np.full(RATIO - 1, 2 * period)))
    figures = lock_search.point_figures(edges_at(periods), RATIO, TARGET)
    assert figures["error_ppm"] == pytest.approx(0.0, abs=1e-3)
    assert figures["last_edge"] == pytest.approx(10e-9 + 3 * RATIO * period)


def test_edge_jitter_widens_the_bound():
    generator = np.random.default_rng(5)
    periods = np.full(3 * RATIO, 1 / TARGET)
    edges = edges_at(periods) + generator.normal(0.0, 1e-12, 3 * RATIO + 1)
    figures = lock_search.point_figures(edges, RATIO, TARGET)
    assert figures["uncertainty_ppm"] > 10
    assert figures["bound_ppm"] == pytest.approx(abs(figures["error_ppm"]) + 2 * figures["uncertainty_ppm"])


@pytest.mark.parametrize("edges", [np.arange(RATIO + 1) * 1.25e-9, np.array([]),
                                   np.array([0.0, 1e-9, np.nan, 3e-9] * 12), np.arange(60)[::-1] * 1.25e-9])
def test_short_or_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        lock_search.point_figures(edges, RATIO, TARGET)


def point(vctrl, frequency, drift=0.0):
    return {"vctrl": vctrl, "frequency": frequency, "drift_ppm": drift}


def test_newton_step_lands_on_a_line():
    slope = 0.5 * TARGET
    step = lock_search.newton_voltage([point(0.9, TARGET * (1 - 250e-6))], slope, TARGET, 0.0, 1.8)
    assert step == pytest.approx(0.9 + 0.5e-3, abs=1e-9)
    step = lock_search.newton_voltage([point(0.9, TARGET * (1 + 250e-6))], slope, TARGET, 0.0, 1.8)
    assert step == pytest.approx(0.9 - 0.5e-3, abs=1e-9)


def test_newton_step_aims_past_the_drift():
    slope = 0.5 * TARGET
    step = lock_search.newton_voltage([point(0.9, TARGET, drift=100.0)], slope, TARGET, 0.0, 1.8)
    assert step == pytest.approx(0.9 - 0.2e-3, abs=1e-9)


def test_newton_step_takes_the_secant_of_a_distant_point():
    true = 0.6 * TARGET
    points = [point(0.90, TARGET + true * (0.90 - 0.95)), point(0.93, TARGET + true * (0.93 - 0.95))]
    step = lock_search.newton_voltage(points, 0.5 * TARGET, TARGET, 0.0, 1.8)
    assert step == pytest.approx(0.95, abs=1e-9)
    # a secant far off the measured gain is not trusted
    points = [point(0.90, TARGET), point(0.93, TARGET + 10 * TARGET * 0.03)]
    step = lock_search.newton_voltage(points, 0.5 * TARGET, TARGET, 0.0, 1.8)
    assert step == pytest.approx(0.93 - 10 * 0.03 / 0.5, abs=1e-9)


def test_newton_step_stays_in_range_and_needs_a_slope():
    with pytest.raises(ValueError):
        lock_search.newton_voltage([point(0.9, TARGET)], 0.0, TARGET, 0.0, 1.8)
    with pytest.raises(ValueError):
        lock_search.newton_voltage([], 0.5 * TARGET, TARGET, 0.0, 1.8)
    assert lock_search.newton_voltage([point(1.7, 0.5 * TARGET)], 0.5 * TARGET, TARGET, 0.0, 1.8) == 1.8


def test_found_needs_bound_and_drift_within_tolerance():
    assert lock_search.found({"bound_ppm": 49.0, "drift_ppm": -49.0}, 5e-5)
    assert not lock_search.found({"bound_ppm": 51.0, "drift_ppm": 0.0}, 5e-5)
    assert not lock_search.found({"bound_ppm": 10.0, "drift_ppm": -51.0}, 5e-5)
    assert not lock_search.found({"bound_ppm": 10.0, "drift_ppm": 51.0}, 5e-5)
