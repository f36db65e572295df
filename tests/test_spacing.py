import numpy as np
import pytest

from traclk import spacing

FREQUENCY = 800e6
PERIOD = 1 / FREQUENCY
VDD = 1.8


def phases(offsets=None, frequency=FREQUENCY, cycles=12, step=1e-12, order=range(8), skew=None):
    """Eight sines 45 degrees apart whose rising mid-rail crossings are known exactly.
    offsets[k] moves phase k, and skew(k, cycle) moves it in one cycle only."""
    offsets = offsets or {}
    period = 1 / frequency
    time = np.arange(0, cycles * period, step)
    waves = []
    for k in order:
        delay = k * period / 8 + offsets.get(k, 0.0)
        if skew is None:
            waves.append(VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (time - delay) / period))
            continue
        wave = np.empty_like(time)
        for cycle in range(cycles + 1):
            window = (time >= (cycle - 0.5) * period + delay) & (time < (cycle + 0.5) * period + delay)
            shifted = delay + skew(k, cycle)
            wave[window] = VDD / 2 + VDD / 2 * np.sin(2 * np.pi * (time[window] - shifted) / period)
        waves.append(wave)
    return time, waves


def measure(time, waves, cycles=8):
    edges = spacing.phase_edges(time, waves, VDD / 2, start=PERIOD / 2)
    deviations, period = spacing.spacing(edges, cycles=cycles)
    return spacing.worst(deviations), deviations, period


def test_even_phases_read_zero():
    (error, _, _), deviations, period = measure(*phases())
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert error < 0.01e-12
    assert deviations.shape == (8, 8)


def test_known_offsets():
    # ck3 5 ps late and ck6 8 ps early: pairs 2 and 3 read +5 and -5, pairs 5 and 6 read -8 and +8
    (error, _, pair), deviations, _ = measure(*phases({3: 5e-12, 6: -8e-12}))
    assert error == pytest.approx(8e-12, abs=0.01e-12)
    assert pair == 5
    expected = np.array([0, 0, 5, -5, 0, -8, 8, 0]) * 1e-12
    assert deviations.mean(axis=0) == pytest.approx(expected, abs=0.01e-12)


def test_last_pair_wraps_to_next_ck0():
    (error, _, pair), deviations, _ = measure(*phases({6: 2e-12, 7: 6e-12}))
    assert pair == 7
    assert deviations.mean(axis=0)[5:] == pytest.approx([2e-12, 4e-12, -6e-12], abs=0.01e-12)
    assert error == pytest.approx(6e-12, abs=0.01e-12)


def test_period_from_same_run():
    (error, _, _), _, period = measure(*phases({2: 4e-12}, frequency=700e6))
    assert period == pytest.approx(1 / 700e6, rel=1e-9)
    assert error == pytest.approx(4e-12, abs=0.01e-12)


def test_swapped_phase_reads_a_quarter_period():
    (error, _, pair), _, _ = measure(*phases(order=[0, 1, 2, 4, 3, 5, 6, 7]))
    assert error == pytest.approx(PERIOD / 4, abs=0.01e-12)
    assert pair == 3


def test_worst_pair_either_order():
    (error, _, pair), _, _ = measure(*phases({1: 3e-12, 5: 7e-12}))
    assert (round(error * 1e12, 2), pair) == (7.0, 4)
    (error, _, pair), _, _ = measure(*phases({1: 7e-12, 5: 3e-12}))
    assert (round(error * 1e12, 2), pair) == (7.0, 0)


def test_worst_cycle_either_order():
    def early_large(k, cycle):
        return {(2, 3): 9e-12, (2, 6): 4e-12}.get((k, cycle), 0.0)

    def late_large(k, cycle):
        return {(2, 3): 4e-12, (2, 6): 9e-12}.get((k, cycle), 0.0)

    for skew, cycle in ((early_large, 3), (late_large, 6)):
        time, waves = phases(skew=skew)
        deviations, period = spacing.spacing(spacing.phase_edges(time, waves, VDD / 2, start=PERIOD / 2))
        error, worst_cycle, pair = spacing.worst(deviations)
        # the first cycle taken starts at the ck0 edge of cycle 1
        assert worst_cycle == cycle - 1
        assert pair in (1, 2)
        assert error == pytest.approx(9e-12, rel=0.05)


def test_negative_deviation_counts_by_size():
    deviations = np.zeros((3, 8))
    deviations[1, 2] = 5e-12
    deviations[2, 6] = -6e-12
    assert spacing.worst(deviations) == (pytest.approx(6e-12), 2, 6)
    deviations[2, 6] = -4e-12
    assert spacing.worst(deviations) == (pytest.approx(5e-12), 1, 2)


def test_flat_phase_fails():
    time, waves = phases()
    waves[4] = np.zeros_like(time)
    with pytest.raises(spacing.SpacingError, match="ck4 has no rising edge"):
        measure(time, waves)


def test_missing_phase_fails():
    time, waves = phases()
    with pytest.raises(spacing.SpacingError, match="7 phases"):
        spacing.phase_edges(time, waves[:7], VDD / 2)


def test_garbled_wave_fails():
    time, waves = phases()
    waves[2] = waves[2].copy()
    waves[2][500] = np.nan
    with pytest.raises(spacing.SpacingError, match="ck2 is not finite"):
        measure(time, waves)
    time, waves = phases()
    with pytest.raises(spacing.SpacingError, match="points"):
        spacing.phase_edges(time, [waves[0][:-3]] + waves[1:], VDD / 2)


def test_phase_at_twice_the_rate_fails():
    time, waves = phases()
    waves[5] = VDD / 2 + VDD / 2 * np.sin(4 * np.pi * (time - 5 * PERIOD / 8) / PERIOD)
    with pytest.raises(spacing.SpacingError, match="2 rising edges of ck5"):
        measure(time, waves)


def test_too_few_cycles_fail():
    time, waves = phases(cycles=4)
    with pytest.raises(spacing.SpacingError, match="too few"):
        measure(time, waves, cycles=8)


def test_period_is_the_mean_over_the_cycles_taken():
    # every phase of one cycle 20 ps late: that cycle's last pair reads -20 ps and the one before +20 ps
    time, waves = phases(skew=lambda k, cycle: 20e-12 if cycle == 4 else 0.0)
    edges = spacing.phase_edges(time, waves, VDD / 2, start=PERIOD / 2)
    deviations, period = spacing.spacing(edges, cycles=8)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    error, cycle, pair = spacing.worst(deviations)
    assert error == pytest.approx(20e-12, abs=0.1e-12)
    assert pair == 7
    assert deviations[:, :7] == pytest.approx(np.zeros((8, 7)), abs=0.1e-12)


# buffer delays

def ring_and_clocks(delays, cycles=6):
    nodes = [np.arange(cycles) * PERIOD + k * PERIOD / 8 for k in range(8)]
    clocks = [edges + delays[k] for k, edges in enumerate(nodes)]
    return nodes, clocks


def test_buffer_delays_known():
    delays = [200e-12 + k * 1e-12 for k in range(8)]
    found = spacing.buffer_delays(*ring_and_clocks(delays))
    assert found == pytest.approx(delays, abs=1e-16)


def test_buffer_delays_skip_node_edge_with_no_clock_edge():
    nodes, clocks = ring_and_clocks([150e-12] * 8)
    clocks[3] = clocks[3][:-1]
    assert spacing.buffer_delays(nodes, clocks)[3] == pytest.approx(150e-12, abs=1e-16)


def test_buffer_delays_clock_before_node_is_not_a_negative_delay():
    # a clock 100 ps ahead of its node reads as the next edge, a period less 100 ps later
    nodes, clocks = ring_and_clocks([-100e-12] + [100e-12] * 7)
    found = spacing.buffer_delays(nodes, clocks)
    assert found[0] == pytest.approx(PERIOD - 100e-12, abs=1e-16)
    assert found[1] == pytest.approx(100e-12, abs=1e-16)


def test_buffer_delays_fail_without_following_clock():
    nodes, clocks = ring_and_clocks([100e-12] * 8)
    clocks[6] = clocks[6] - 2 * PERIOD * 10
    with pytest.raises(spacing.SpacingError, match="ck6"):
        spacing.buffer_delays(nodes, clocks)
    with pytest.raises(spacing.SpacingError, match="7 phases"):
        spacing.buffer_delays(nodes, clocks[:7])
    nodes[2] = nodes[2][:1]
    with pytest.raises(spacing.SpacingError, match="r2"):
        spacing.buffer_delays(nodes, ring_and_clocks([100e-12] * 8)[1])


# settled period

def settling(final, first_offset, ratio, count=9):
    return final - first_offset * ratio ** np.arange(count)


def test_settled_period_geometric_from_below_and_above():
    for offset in (5e-12, -5e-12):
        periods = settling(PERIOD, offset, 0.72)
        assert spacing.settled_period(periods) == pytest.approx(PERIOD, abs=1e-18)
        # the last block alone is off by the part still to come
        assert abs(periods[-3:].mean() - PERIOD) > 0.02e-12


def test_settled_period_uses_the_last_whole_blocks():
    periods = np.concatenate(([2 * PERIOD], settling(PERIOD, 3e-12, 0.7)))
    assert spacing.settled_period(periods) == pytest.approx(PERIOD, abs=1e-18)


def test_settled_period_of_settled_or_noisy_run_is_last_block():
    assert spacing.settled_period(np.full(9, PERIOD)) == pytest.approx(PERIOD)
    noisy = PERIOD + np.array([1, -1, 1, -1, 1, -1, 1, -1, 1]) * 0.01e-12
    assert spacing.settled_period(noisy) == pytest.approx(noisy[-3:].mean())
    # blocks that close in too slowly are not extrapolated
    slow = settling(PERIOD, 3e-12, 0.95)
    assert spacing.settled_period(slow) == pytest.approx(slow[-3:].mean())


def test_settled_period_fails_on_bad_input():
    with pytest.raises(spacing.SpacingError, match="at least 3"):
        spacing.settled_period([PERIOD, PERIOD])
    with pytest.raises(spacing.SpacingError, match="finite"):
        spacing.settled_period([PERIOD, np.nan, PERIOD, PERIOD])
    with pytest.raises(spacing.SpacingError, match="positive"):
        spacing.settled_period([PERIOD, -PERIOD, PERIOD, PERIOD])


# secant for vtune

def exponential_ring(vtune, hz=800e6, gain=0.5, centre=0.9):
    return hz * np.exp(gain * (vtune - centre))


def test_secant_vtune_on_exponential_is_exact():
    points = [(v, exponential_ring(v)) for v in (0.795, 0.955)]
    vtune, slope = spacing.secant_vtune(points, 800e6)
    assert vtune == pytest.approx(0.9, abs=1e-9)
    assert slope == pytest.approx(0.5, rel=1e-9)


def test_secant_vtune_takes_the_two_nearest_points_in_either_order():
    def ring(v):
        return exponential_ring(v) if v < 1.0 else exponential_ring(v, gain=2.0)

    points = [(v, ring(v)) for v in (0.85, 0.95, 1.2)]
    for order in (points, points[::-1]):
        vtune, slope = spacing.secant_vtune(order, 800e6)
        assert (vtune, slope) == (pytest.approx(0.9, abs=1e-9), pytest.approx(0.5, rel=1e-9))


def test_secant_vtune_fails_without_a_rising_secant():
    with pytest.raises(spacing.SpacingError, match="2 needed"):
        spacing.secant_vtune([(0.9, 800e6)], 800e6)
    with pytest.raises(spacing.SpacingError, match="no secant"):
        spacing.secant_vtune([(0.8, 790e6), (0.9, 790e6)], 800e6)
    with pytest.raises(spacing.SpacingError, match="falls"):
        spacing.secant_vtune([(0.8, 810e6), (0.9, 790e6)], 800e6)
    with pytest.raises(spacing.SpacingError, match="positive"):
        spacing.secant_vtune([(0.8, 0.0), (0.9, 790e6)], 800e6)
