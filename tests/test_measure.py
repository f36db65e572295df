import numpy as np
import pytest

from traclk import measure


def square_wave(frequency, cycles, delay=0.0, points_per_cycle=200, high=1.8):
    time = np.linspace(0, cycles / frequency, cycles * points_per_cycle + 1)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < 0.5, high, 0.0)


def edges_of(frequency, count, shift=0.0):
    return np.arange(count) / frequency + shift


def test_crossing_on_known_ramp():
    time = np.array([0.0, 1e-9, 2e-9])
    value = np.array([0.0, 0.0, 1.8])
    # ramp from 1 ns to 2 ns crosses 0.9 V halfway, 0.45 V a quarter in
    assert measure.crossings(time, value, 0.9) == pytest.approx([1.5e-9], abs=1e-15)
    assert measure.crossings(time, value, 0.45) == pytest.approx([1.25e-9], abs=1e-15)
    assert len(measure.crossings(time, value, 0.9, rising=False)) == 0


def test_falling_crossing_not_taken_as_rising():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    value = np.array([1.8, 0.0, 0.0, 1.8])
    assert measure.crossings(time, value, 0.9, rising=False) == pytest.approx([0.5e-9], abs=1e-15)
    assert measure.crossings(time, value, 0.9) == pytest.approx([2.5e-9], abs=1e-15)


def test_frequency_of_square_wave():
    time, value = square_wave(800e6, 40, delay=0.3e-9)
    assert measure.frequency(time, value, 0.9) == pytest.approx(800e6, rel=1e-3)
    time, value = square_wave(400e6, 40)
    assert measure.frequency(time, value, 0.9) == pytest.approx(400e6, rel=1e-3)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.frequency(time, np.zeros_like(time), 0.9)


def test_late_feedback_gives_positive_error():
    reference = edges_of(50e6, 40)
    late = reference + 30e-12
    early = reference - 90e-12
    assert measure.static_phase_error(reference, late, 20e-9) == pytest.approx(30e-12, abs=1e-15)
    assert measure.static_phase_error(reference, early, 20e-9) == pytest.approx(-90e-12, abs=1e-15)


def test_early_feedback_counts_as_error():
    reference = edges_of(50e6, 40)
    early = reference - 90e-12
    late = reference + 30e-12
    assert measure.phase_error_magnitude(reference, early, 20e-9) == pytest.approx(90e-12, abs=1e-15)
    assert measure.phase_error_magnitude(reference, late, 20e-9) == pytest.approx(30e-12, abs=1e-15)


def test_phase_error_uses_last_cycles():
    reference = edges_of(50e6, 60)
    feedback = reference.copy()
    feedback[:40] += 2e-9
    feedback[40:] += 10e-12
    assert measure.static_phase_error(reference, feedback, 20e-9, cycles=20) == pytest.approx(10e-12, abs=1e-15)


def test_lock_accepts_settled_loop():
    reference = edges_of(50e6, 60)
    assert measure.is_locked(reference, reference + 20e-12, 20e-9)


def test_lock_refuses_large_error():
    reference = edges_of(50e6, 60)
    assert not measure.is_locked(reference, reference + 150e-12, 20e-9)
    assert not measure.is_locked(reference, reference - 150e-12, 20e-9)


def test_lock_refuses_slipping_feedback():
    reference = edges_of(50e6, 60)
    # 0.2 % slow, so the error grows by 40 ps a cycle
    feedback = edges_of(50e6 / 1.002, 60)
    assert not measure.is_locked(reference, feedback, 20e-9)
    # an error alternating by 30 ps stays inside 100 ps, but each period is 0.3 % off
    wobbling = reference + np.where(np.arange(60) % 2, 30e-12, -30e-12)
    assert not measure.is_locked(reference, wobbling, 20e-9)


def test_lock_refuses_missing_feedback():
    reference = edges_of(50e6, 60)
    assert not measure.is_locked(reference, np.array([]), 20e-9)


def test_average_power_of_constant_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.full_like(time, 2e-3)
    assert measure.average_power(time, current, 1.8, 10e-9, 90e-9) == pytest.approx(3.6e-3, rel=1e-9)


def test_average_power_window():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, 1e-3, 3e-3)
    assert measure.average_power(time, current, 1.0, 50e-9, 100e-9) == pytest.approx(3e-3, rel=1e-2)
    assert measure.average_power(time, current, 1.0, 0, 50e-9) == pytest.approx(1e-3, rel=1e-2)
    with pytest.raises(ValueError):
        measure.average_power(time, current, 1.0, 50e-9, 200e-9)


def test_overlap_picks_worst_pair_in_either_order():
    good = (600.0, 900.0)
    next_good = (630.0, 950.0)
    poor_low, poor_high = (1000.0, 1100.0), (1090.0, 1200.0)
    # 270 of 300 shared, then 10 of 100 shared
    assert measure.band_overlap_pct([good, next_good]) == pytest.approx(90.0)
    assert measure.band_overlap_pct([poor_low, poor_high]) == pytest.approx(10.0)
    assert measure.band_overlap_pct([good, next_good, (900.0, 1200.0)]) == pytest.approx(100 * 50 / 320)
    assert measure.band_overlap_pct([(500.0, 600.0), (590.0, 700.0), (630.0, 900.0)]) == pytest.approx(10.0)
    assert measure.band_overlap_pct([(500.0, 600.0), (550.0, 700.0), (690.0, 900.0)]) == pytest.approx(100 * 10 / 150)


def test_gap_between_bands_is_negative():
    assert measure.band_overlap_pct([(500.0, 600.0), (620.0, 700.0)]) == pytest.approx(-20.0)


def test_largest_step_in_either_order():
    assert measure.largest_step_pct([600.0, 630.0, 700.0]) == pytest.approx(100 * 70 / 630)
    assert measure.largest_step_pct([600.0, 670.0, 700.0]) == pytest.approx(100 * 70 / 600)
    assert measure.largest_step_pct([700.0, 630.0, 600.0]) == pytest.approx(100 * 70 / 630)
