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


def test_lock_refuses_periods_off_by_more_than_the_tolerance():
    reference = edges_of(50e6, 60)
    # alternating 15 ps gives periods 30 ps (0.15 %) off, 8 ps gives 16 ps (0.08 %)
    assert not measure.is_locked(reference, reference + np.where(np.arange(60) % 2, 15e-12, -15e-12), 20e-9)
    assert measure.is_locked(reference, reference + np.where(np.arange(60) % 2, 8e-12, -8e-12), 20e-9)


def test_lock_judges_the_last_periods():
    reference = edges_of(50e6, 60)
    wobble = np.where(np.arange(60) % 2, 30e-12, -30e-12)
    settled_late = reference + np.where(np.arange(60) < 39, wobble, 20e-12)
    assert measure.is_locked(reference, settled_late, 20e-9)
    unsettled_late = reference + np.where(np.arange(60) < 39, 20e-12, wobble / 2)
    assert not measure.is_locked(reference, unsettled_late, 20e-9)


def test_lock_window_is_100_ps():
    reference = edges_of(50e6, 60)
    assert not measure.is_locked(reference, reference + 120e-12, 20e-9)
    assert not measure.is_locked(reference, reference - 120e-12, 20e-9)
    assert measure.is_locked(reference, reference - 95e-12, 20e-9)


def test_magnitude_is_size_of_mean_not_mean_of_sizes():
    reference = edges_of(50e6, 40)
    alternating = np.where(np.arange(40) % 2, 30e-12, -10e-12)
    assert measure.phase_error_magnitude(reference, reference + alternating, 20e-9) == pytest.approx(10e-12, abs=1e-15)
    assert measure.phase_error_magnitude(reference, reference - alternating, 20e-9) == pytest.approx(10e-12, abs=1e-15)


def test_frequency_skips_first_edges():
    # three cycles at 400 MHz, then 800 MHz: rising edges at 2.5, 5.0, 7.5, 8.75 ns and on
    time = np.linspace(0, 40e-9, 40001)
    phase = np.where(time < 7.5e-9, time * 400e6, 3 + (time - 7.5e-9) * 800e6)
    value = np.where(phase % 1.0 < 0.5, 1.8, 0.0)
    assert measure.frequency(time, value, 0.9) == pytest.approx(800e6, rel=1e-4)
    assert measure.frequency(time, value, 0.9, skip=0) < 790e6


def test_pairing_window_is_half_a_period():
    reference = np.array([0.0, 20e-9, 40e-9])
    times, errors = measure.pair_edges(reference, np.array([13e-9]), 20e-9)
    assert times == pytest.approx([20e-9]) and errors == pytest.approx([-7e-9])
    times, errors = measure.pair_edges(reference, np.array([7e-9]), 20e-9)
    assert times == pytest.approx([0.0]) and errors == pytest.approx([7e-9])


def test_smallest_step_in_either_order():
    assert measure.smallest_step_pct([600.0, 630.0, 700.0]) == pytest.approx(100 * 30 / 600)
    assert measure.smallest_step_pct([600.0, 670.0, 700.0]) == pytest.approx(100 * 30 / 670)
    assert measure.smallest_step_pct([600.0, 650.0, 640.0]) == pytest.approx(-100 * 10 / 640)
    with pytest.raises(ValueError):
        measure.smallest_step_pct([600.0])


def test_edge_period_of_known_edges():
    edges = 3e-9 + 1.25e-9 * np.arange(48)
    period, error = measure.edge_period(edges)
    assert period == pytest.approx(1.25e-9, rel=1e-12)
    assert error < 1e-18
    # 1 ps of alternating error moves a 48-edge line by well under 10 ppm
    period, error = measure.edge_period(edges + np.where(np.arange(48) % 2, 1e-12, -1e-12))
    assert abs(period / 1.25e-9 - 1) < 1e-5
    assert 0 < error < 1e-5 * 1.25e-9
    with pytest.raises(ValueError):
        measure.edge_period(edges[:3])


def test_drift_is_last_mean_less_the_one_before():
    errors = np.concatenate((np.full(5, 99e-12), np.full(10, 10e-12), np.full(10, 13e-12)))
    assert measure.mean_drift(errors) == pytest.approx(3e-12, abs=1e-16)
    assert measure.mean_drift(errors[::-1][:20]) == pytest.approx(-3e-12, abs=1e-16)
    with pytest.raises(ValueError):
        measure.mean_drift(errors[:19])


def test_linear_loop_first_correction():
    # a 1 ns pulse of 10 uA into 0.1 pF and 10 kohm, over a 100 ns period, moves the
    # oscillator phase by 0.5/V x 10 fC x 10 kohm = 50 ps
    errors = measure.linear_loop_errors(1e-9, 3, 100e-9, 10e-6, 10e3, 1e-6, 0.5, 0.1e-12)
    assert errors[0] == pytest.approx(1e-9)
    assert errors[1] == pytest.approx(950e-12, abs=1e-14)
    doubled = measure.linear_loop_errors(1e-9, 3, 100e-9, 10e-6, 10e3, 1e-6, 0.5, 0.1e-12, scale=2)
    assert doubled[1] == pytest.approx(900e-12, abs=1e-14)
    early = measure.linear_loop_errors(-1e-9, 3, 100e-9, 10e-6, 10e3, 1e-6, 0.5, 0.1e-12)
    assert early[1] == pytest.approx(-950e-12, abs=1e-14)
    with pytest.raises(ValueError):
        measure.linear_loop_errors(1e-9, 3, 100e-9, -10e-6, 10e3, 1e-6, 0.5, 0.1e-12)


def loop_step(scale=1.0):
    return measure.linear_loop_errors(1e-9, 20, 20e-9, 26.7e-6, 18e3, 20e-12, 0.48, 0.5e-12, scale)


def test_linear_loop_overshoots_after_a_late_step():
    errors = loop_step()
    assert np.all(np.diff(errors[:8]) < 0)
    assert errors.min() < -100e-12


def test_agreement_rejects_twice_and_half_the_gain():
    transistor = loop_step()
    assert measure.step_error_pct(loop_step(2.0), transistor) == pytest.approx(46, abs=2)
    assert measure.step_error_pct(loop_step(0.5), transistor) == pytest.approx(56, abs=2)
    assert measure.step_error_pct(loop_step(1.1), transistor) == pytest.approx(7.5, abs=1)
    assert measure.step_error_pct(loop_step(0.9), transistor) == pytest.approx(7.5, abs=1)


def test_agreement_is_over_the_transistor_rms():
    transistor = np.linspace(1e-9, 0, 20)
    assert measure.step_error_pct(2 * transistor, transistor) == pytest.approx(100)
    assert measure.step_error_pct(transistor, 2 * transistor) == pytest.approx(50)
    # only the first 20 comparisons count
    longer = np.concatenate((transistor, np.full(10, 1e-6)))
    assert measure.step_error_pct(longer, transistor) == pytest.approx(0)


def test_agreement_refuses_bad_input():
    transistor = loop_step()
    with pytest.raises(ValueError):
        measure.step_error_pct(transistor[:19], transistor)
    with pytest.raises(ValueError):
        measure.step_error_pct(np.where(np.arange(20) == 3, np.nan, transistor), transistor)
    with pytest.raises(ValueError):
        measure.step_error_pct(transistor, np.zeros(20))


def test_envelope_takes_the_largest_later_model_error():
    model = np.array([1000, 500, -150, -100, 50]) * 1e-12
    # envelope 1000, 500, 150, 100 and 50 ps, each widened by 100 ps
    assert measure.within_envelope(np.array([1000, 600, 240, -190, 140]) * 1e-12, model, 100e-12)
    assert not measure.within_envelope(np.array([1000, 600, 240, -210, 140]) * 1e-12, model, 100e-12)
    assert not measure.within_envelope(np.array([1000, 600, 240, -190, 160]) * 1e-12, model, 100e-12)
    assert not measure.within_envelope(loop_step(0.5), loop_step(), 100e-12)
    with pytest.raises(ValueError):
        measure.within_envelope(model, model[:3], 100e-12)


def pulse_train(points, edges=3, period=20e-9, step=2e-12, ring=False):
    """Rising edges through (offset, fraction) points every period, falling 10 ns later."""
    time = np.arange(0, edges * period + 5e-9, step)
    offsets = np.array([offset for offset, _ in points])
    levels = np.array([level for _, level in points])
    value = np.zeros_like(time)
    for index in range(edges):
        centre = 2e-9 + index * period
        rise = np.interp(time - centre, offsets, levels, left=0.0, right=1.0)
        fall = np.interp(time - centre - 10e-9, -offsets[::-1], levels[::-1], left=1.0, right=0.0)
        value += np.where(time < centre + 5e-9, rise, fall) * ((time > centre - 5e-9) & (time < centre + 15e-9))
    if ring:
        # a dip back under 90 % after the edge, as the divider's output shows
        for index in range(edges):
            dip = (time > 2e-9 + index * period + 60e-12) & (time < 2e-9 + index * period + 80e-12)
            value[dip] = 0.85
    return time, 1.8 * value


ASYMMETRIC = [(-40e-12, 0.0), (-20e-12, 0.1), (-10e-12, 0.3), (0.0, 0.5), (12e-12, 0.7), (30e-12, 0.9), (45e-12, 1.0)]


def test_edge_shape_of_known_asymmetric_edge():
    time, value = pulse_train(ASYMMETRIC)
    shape = measure.rising_edge_shape(time, value, 1.8)
    assert shape == pytest.approx([-20e-12, -10e-12, 12e-12, 30e-12], abs=0.2e-12)


def test_edge_shape_of_the_mirrored_edge_is_mirrored():
    mirrored = [(-offset, 1 - level) for offset, level in reversed(ASYMMETRIC)]
    time, value = pulse_train(mirrored)
    shape = measure.rising_edge_shape(time, value, 1.8)
    assert shape == pytest.approx([-30e-12, -12e-12, 10e-12, 20e-12], abs=0.2e-12)


def test_edge_shape_takes_the_first_rise_and_not_the_ringing():
    time, value = pulse_train(ASYMMETRIC, ring=True)
    assert measure.rising_edge_shape(time, value, 1.8)[-1] == pytest.approx(30e-12, abs=0.2e-12)


def test_edge_shape_scales_with_the_supply():
    time, value = pulse_train(ASYMMETRIC)
    # the same wave read against twice the supply crosses only its lower half
    with pytest.raises(ValueError):
        measure.rising_edge_shape(time, value, 3.6)


def test_edge_shape_refuses_too_few_edges_and_bad_waves():
    time, value = pulse_train(ASYMMETRIC, edges=1)
    with pytest.raises(ValueError, match="rising edges"):
        measure.rising_edge_shape(time, value, 1.8, edges=2)
    time, value = pulse_train(ASYMMETRIC)
    with pytest.raises(ValueError, match="rising edges"):
        measure.rising_edge_shape(time, value, 1.8, after=time[-1])
    value[100] = np.nan
    with pytest.raises(ValueError):
        measure.rising_edge_shape(time, value, 1.8)
    with pytest.raises(ValueError):
        measure.rising_edge_shape(time[:-1], value, 1.8)


def test_linear_loop_from_a_fast_start():
    # 10 mV high at 0.5 per volt runs the oscillator 0.5 % fast, so the feedback comes
    # 100 ps earlier every 20 ns until the pump acts
    errors = measure.linear_loop_errors(0.0, 3, 20e-9, 1e-12, 18e3, 20e-12, 0.5, 0.5e-12, offset=0.01)
    assert errors[1] == pytest.approx(-100e-12, rel=1e-3)
    assert errors[2] == pytest.approx(-200e-12, rel=1e-3)
    slow = measure.linear_loop_errors(0.0, 2, 20e-9, 1e-12, 18e3, 20e-12, 0.5, 0.5e-12, offset=-0.02)
    assert slow[1] == pytest.approx(200e-12, rel=1e-3)


def test_settling_cycles_of_a_known_decay():
    # halving every cycle from 40 ps at the sixth: the two ten-cycle means differ by 2.0 ps
    # after 27 cycles and by 1.0 ps after 28
    errors = 40e-12 * 0.5 ** np.arange(60) * 2 ** 5
    errors[:5] = 500e-12
    cycles = measure.settling_cycles(errors, 1e-12)
    assert cycles == 28
    assert abs(measure.mean_drift(errors[:cycles])) <= 1e-12
    assert abs(measure.mean_drift(errors[:cycles - 1])) > 1e-12
    assert measure.settling_cycles(errors, 5e-12) < cycles


def test_settling_cycles_needs_every_later_cycle_settled():
    errors = np.zeros(80)
    errors[40] = 30e-12
    assert measure.settling_cycles(errors, 1e-12) == 61
    with pytest.raises(ValueError):
        measure.settling_cycles(errors[:60], 1e-12)
    with pytest.raises(ValueError):
        measure.settling_cycles(np.concatenate((np.zeros(30), np.full(10, 20e-12))), 1e-12)


def test_settling_cycles_waits_for_the_lock_window():
    errors = np.zeros(60)
    errors[10] = 150e-12
    errors[11] = -150e-12
    assert measure.settling_cycles(errors, 100e-12) == 32


def test_lock_cycle_of_a_loop_that_pulls_in():
    reference = edges_of(50e6, 30)
    errors = np.where(np.arange(30) < 12, 300e-12, 20e-12)
    errors[5] = -400e-12
    feedback = reference + errors
    # the step to 20 ps shortens the period that ends at edge 12 by 1.4 %
    assert measure.lock_cycle(reference, errors, feedback, 20e-9) == 13
    errors[-1] = 120e-12
    assert measure.lock_cycle(reference, errors, reference + errors, 20e-9) is None


def test_lock_cycle_waits_for_the_periods():
    reference = edges_of(50e6, 30)
    errors = np.full(30, 50e-12)
    # a feedback period 0.2 % long at the eighth edge
    errors[8:] += np.where(np.arange(22) == 0, 40e-12, 0.0)
    feedback = reference + errors
    assert measure.lock_cycle(reference, errors, feedback, 20e-9) == 10
    with pytest.raises(ValueError):
        measure.lock_cycle(reference[:3], errors, feedback, 20e-9)
