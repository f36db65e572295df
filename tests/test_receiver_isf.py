import math
from pathlib import Path

import numpy as np
import pytest

from traclk import receiver_isf
from traclk.receiver_isf import ReceiverIsfError, Tile

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9
STEP = 30e-12


def standard_tiles():
    return receiver_isf.tiles(PERIOD, -0.84e-9, 1.32e-9, 120e-12, 2, STEP)


def pwl_value(points, times):
    corners = np.array(points)
    return np.interp(times, corners[:, 0], corners[:, 1])


def edge_wave(edges, rise=150e-12, step=1e-12, stop=None, high=1.8):
    """Smooth rising edges centred on the given times, each followed by a fall 10 ns later."""
    stop = stop if stop is not None else edges[-1] + 15e-9
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for edge in edges:
        value += high / 2 * (np.tanh((time - edge) / (rise / 4)) - np.tanh((time - edge - 10e-9) / (rise / 4)))
    return time, value


# boxes and kicks

def test_tiles_cover_one_period_on_the_grid():
    spans = standard_tiles()
    assert len(spans) == 20
    assert spans[0].offset == pytest.approx(1.32e-9 - PERIOD)
    assert sum(span.width for span in spans) == pytest.approx(PERIOD, rel=1e-12)
    for first, second in zip(spans, spans[1:]):
        assert first.offset + first.width == pytest.approx(second.offset, abs=1e-18)
    for span in spans[1:]:
        assert span.offset / STEP == pytest.approx(round(span.offset / STEP), abs=1e-6)
    assert [span.width for span in spans[2:]] == pytest.approx([120e-12] * 18)


def test_tiles_refuse_a_span_longer_than_the_period():
    with pytest.raises(ReceiverIsfError):
        receiver_isf.tiles(PERIOD, -1e-9, 20e-9, 120e-12, 2, STEP)


def test_kicks_have_their_area_and_tile_the_period():
    spans = standard_tiles()
    crossings = [(5 + index) * PERIOD for index in range(len(spans))]
    points = receiver_isf.kick_points(crossings, spans, [0.01] * len(spans), STEP)
    time = np.arange(0.0, (6 + len(spans)) * PERIOD, 1e-12)
    value = pwl_value(points, time)
    for crossing, span in zip(crossings, spans):
        inside = (time >= crossing + span.offset - 1e-12) & (time <= crossing + span.offset + span.width + 2 * STEP)
        area = np.trapezoid(value[inside], time[inside])
        assert area == pytest.approx(0.01 * span.width, rel=1e-3)
    # folded onto one cycle, the boxes add up to the amplitude everywhere
    folded = np.zeros(2000)
    phase = np.linspace(spans[0].offset, spans[0].offset + PERIOD, 2000, endpoint=False)
    for crossing in [crossings[0] - PERIOD, *crossings, crossings[-1] + PERIOD]:
        folded += pwl_value(points, crossing + phase)
    assert folded == pytest.approx(np.full(2000, 0.01), abs=1e-9)


def test_kicks_keep_their_sign():
    spans = standard_tiles()[:2]
    points = receiver_isf.kick_points([5 * PERIOD, 6 * PERIOD], spans, [0.01, -0.01], STEP)
    assert max(value for _, value in points) == pytest.approx(0.01)
    assert min(value for _, value in points) == pytest.approx(-0.01)
    assert pwl_value(points, [5 * PERIOD + spans[0].centre])[0] == pytest.approx(0.01)
    assert pwl_value(points, [6 * PERIOD + spans[1].centre])[0] == pytest.approx(-0.01)


def test_overlapping_kicks_fail():
    spans = [Tile(-1e-9, 15e-9), Tile(-1e-9, 15e-9)]
    with pytest.raises(ReceiverIsfError):
        receiver_isf.kick_points([5 * PERIOD, 5.5 * PERIOD], spans, [0.01, 0.01], STEP)


# edges

def test_crossing_on_known_ramp():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9, 4e-9])
    value = np.array([0.0, 0.45, 0.9, 1.35, 1.8])
    assert receiver_isf.rising_crossings(time, value, 0.9) == pytest.approx([2e-9], abs=1e-18)
    assert receiver_isf.rising_crossings(time, value, 0.45) == pytest.approx([1e-9], abs=1e-18)
    assert receiver_isf.rising_crossings(time, value, 1.0) == pytest.approx([2.2222222e-9], abs=1e-15)
    assert len(receiver_isf.rising_crossings(time, value[::-1], 0.9)) == 0


def test_cubic_crossing_of_a_smooth_edge_on_a_coarse_grid():
    # a 150 ps edge sampled every 20 ps, off centre
    edge = 1.2345e-9
    time = np.arange(0.0, 3e-9, 20e-12)
    value = 0.9 * (1 + np.tanh((time - edge) / 40e-12)) + 0.1 * np.tanh((time - edge) / 200e-12)
    found = receiver_isf.rising_crossings(time, value, 0.9)
    assert found == pytest.approx([edge], abs=0.05e-12)


def test_shifted_edge_is_found_in_its_cycle():
    nominal = np.arange(1, 9) * PERIOD + 0.76e-9
    shifted = nominal.copy()
    shifted[4] += 3e-12
    time, value = edge_wave(shifted)
    edges = receiver_isf.cycle_edges(time, value, 0.9, PERIOD, 0.0, range(1, 9))
    errors = edges - nominal
    assert errors[4] == pytest.approx(3e-12, abs=0.05e-12)
    assert np.delete(errors, 4) == pytest.approx(np.zeros(7), abs=0.05e-12)


def test_missing_edge_fails():
    nominal = np.arange(1, 9) * PERIOD + 0.76e-9
    time, value = edge_wave(np.delete(nominal, 3))
    with pytest.raises(ReceiverIsfError, match="cycle 4 has 0"):
        receiver_isf.cycle_edges(time, value, 0.9, PERIOD, 0.0, range(1, 9))


# ISF and its prediction

def test_isf_from_raised_and_lowered_kicks():
    spans = [Tile(0.0, 100e-12), Tile(100e-12, 100e-12)]
    # 2 ps/(mV ns) and -1 ps/(mV ns), with an even part of 0.3 ps in both signs
    raised = np.array([2e-12 * 10 * 0.1 + 0.3e-12, -1e-12 * 10 * 0.1 + 0.3e-12])
    lowered = np.array([-2e-12 * 10 * 0.1 + 0.3e-12, 1e-12 * 10 * 0.1 + 0.3e-12])
    values = receiver_isf.isf(raised, lowered, spans, 0.01)
    assert values == pytest.approx([2.0, -1.0], rel=1e-9)
    assert receiver_isf.isf(lowered, raised, spans, 0.01) == pytest.approx([-2.0, 1.0], rel=1e-9)
    assert receiver_isf.integral(values, spans) == pytest.approx(1e-10, rel=1e-9)


def test_isf_refuses_missing_or_bad_errors():
    spans = [Tile(0.0, 100e-12), Tile(100e-12, 100e-12)]
    with pytest.raises(ReceiverIsfError):
        receiver_isf.isf([1e-12], [1e-12, 0.0], spans, 0.01)
    with pytest.raises(ReceiverIsfError):
        receiver_isf.isf([1e-12, math.nan], [0.0, 0.0], spans, 0.01)
    with pytest.raises(ReceiverIsfError):
        receiver_isf.isf([1e-12, 0.0], [0.0, 0.0], spans, 0.0)


def test_prediction_of_a_linear_ramp():
    # ISF of 2 per volt on a 100 ps box 300 ps before the crossing: 0.2 ps/mV at DC
    spans = [Tile(-300e-12, 100e-12), Tile(-200e-12, 19.9e-9)]
    values = [2.0, 0.0]
    slope = 1e6
    crossings = np.array([1e-6, 2e-6])
    predicted = receiver_isf.predicted_errors(values, spans, lambda t: slope * t, crossings)
    expected = 2.0 * 100e-12 * slope * (crossings - 250e-12)
    assert predicted == pytest.approx(expected, rel=1e-9)
    flipped = receiver_isf.predicted_errors([-2.0, 0.0], spans, lambda t: slope * t, crossings)
    assert flipped == pytest.approx(-expected, rel=1e-9)


def test_rms_jitter_of_a_known_modulation():
    cycles = np.arange(50)
    edges = 3e-6 + cycles * PERIOD + 0.7e-9 + 2e-12 * np.sin(2 * math.pi * cycles / 50)
    assert receiver_isf.rms_jitter(edges, PERIOD) == pytest.approx(2e-12 / math.sqrt(2), rel=1e-6)
    edges = 3e-6 + cycles * PERIOD + 4e-12 * np.sin(2 * math.pi * cycles / 50)
    assert receiver_isf.rms_jitter(edges, PERIOD) == pytest.approx(4e-12 / math.sqrt(2), rel=1e-6)


def test_rms_jitter_refuses_a_missing_edge():
    edges = np.delete(np.arange(50) * PERIOD, 20)
    with pytest.raises(ReceiverIsfError):
        receiver_isf.rms_jitter(edges, PERIOD)


def test_error_in_percent_of_the_transient():
    assert receiver_isf.error_pct(1.1e-12, 1.0e-12) == pytest.approx(10.0)
    assert receiver_isf.error_pct(0.5e-12, 1.0e-12) == pytest.approx(50.0)
    assert receiver_isf.error_pct(1.0e-12, 0.5e-12) == pytest.approx(100.0)
    with pytest.raises(ReceiverIsfError):
        receiver_isf.error_pct(1e-12, 0.0)


# random jitter estimate

def test_white_noise_over_one_box():
    # one box of width w passes S / (2 w) of a white density S
    width = 100e-12
    spans = [Tile(0.0, width)]
    f = np.linspace(0.0, 2000 / width, 400001)
    density = np.full_like(f, 1e-16)
    slew = 1.2566e8
    expected = math.sqrt(1e-16 / (2 * width)) / slew
    assert receiver_isf.random_jitter(f, density, [3.0], spans, slew) == pytest.approx(expected, rel=1e-3)
    assert receiver_isf.random_jitter(f, 4 * density, [3.0], spans, slew) == pytest.approx(2 * expected, rel=1e-3)
    wide = [Tile(0.0, 2 * width)]
    assert receiver_isf.random_jitter(f, density, [3.0], wide, slew) == pytest.approx(expected / math.sqrt(2), rel=1e-3)


def test_random_jitter_refuses_a_bad_spectrum():
    spans = [Tile(0.0, 100e-12)]
    with pytest.raises(ReceiverIsfError):
        receiver_isf.random_jitter([1e4, 1e5], [1e-16, -1e-16], [1.0], spans, 1e8)
    with pytest.raises(ReceiverIsfError):
        receiver_isf.random_jitter([1e4, 1e5], [1e-16, 1e-16], [0.0], spans, 1e8)


# files

def test_read_columns_drops_a_repeated_breakpoint():
    data = receiver_isf.read_columns(CASES / "receiver_isf_waves.txt", ["v(out)"])
    assert list(data["time"]) == pytest.approx([0.0, 1e-9, 2e-9, 3e-9])
    assert receiver_isf.rising_crossings(data["time"], data["v(out)"], 0.9) == pytest.approx([1.5e-9])


def test_read_columns_fails_on_bad_files():
    with pytest.raises(ReceiverIsfError, match="not a number"):
        receiver_isf.read_columns(CASES / "receiver_isf_waves_garbled.txt", ["v(out)"])
    with pytest.raises(ReceiverIsfError, match="missing"):
        receiver_isf.read_columns(CASES / "receiver_isf_no_such_file.txt", ["v(out)"])
    with pytest.raises(ReceiverIsfError, match="no column"):
        receiver_isf.read_columns(CASES / "receiver_isf_waves.txt", ["v(inp)"])
    with pytest.raises(ReceiverIsfError, match="not frequency"):
        receiver_isf.read_columns(CASES / "receiver_isf_waves.txt", ["v(out)"], scale="frequency")
    with pytest.raises(ReceiverIsfError, match="backwards"):
        receiver_isf.read_columns(CASES / "receiver_isf_noise_backwards.txt", ["inoise_spectrum"], scale="frequency")


def test_tone_peak_and_crossing_slew():
    assert receiver_isf.tone_peak(8e-3) == pytest.approx(11.3137e-3, rel=1e-5)
    # 400 mV peak differential at 50 MHz crosses zero at 0.1257 V/ns
    assert receiver_isf.crossing_slew(0.2, 20e-9) == pytest.approx(0.12566e9, rel=1e-4)
    for call in (lambda: receiver_isf.tone_peak(0.0), lambda: receiver_isf.crossing_slew(-0.2, 20e-9),
                 lambda: receiver_isf.crossing_slew(0.2, 0.0)):
        with pytest.raises(receiver_isf.ReceiverIsfError):
            call()
