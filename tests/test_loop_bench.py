import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
CURVE = [(0.45, 590e6), (0.65, 683e6), (0.825, 759e6), (0.875, 779e6), (0.925, 798e6), (1.10, 858e6),
         (1.30, 913e6)]


def test_ratio_from_the_n_parameter():
    assert bench.ratio_of("") == 16
    assert bench.ratio_of("13.0") == 13
    assert bench.ratio_of("12") == 12
    for text in ("11", "17", "13.5", "thirteen"):
        with pytest.raises(bench.BenchError):
            bench.ratio_of(text)


def test_step_is_never_coarser_than_20_ps():
    assert bench.step_of("") == pytest.approx(10e-12)
    assert bench.step_of("20") == pytest.approx(20e-12)
    assert bench.step_of("5") == pytest.approx(5e-12)
    for text in ("25", "0", "-5", "fine"):
        with pytest.raises(bench.BenchError):
            bench.step_of(text)


def table(text):
    values = dict(field.split("=") for field in text.split())
    return ([float(values[f"tune{index}"]) for index in range(bench.CURVE_SIZE)],
            [float(values[f"freq{index}"]) for index in range(bench.CURVE_SIZE)])


def test_oscillator_table_holds_the_curve_and_its_end_segments():
    tunes, frequencies = table(bench.oscillator_parameters({"curve": CURVE, "edge": None}))
    assert tunes[1:8] == pytest.approx([tune for tune, _ in CURVE])
    assert frequencies[1:8] == pytest.approx([frequency for _, frequency in CURVE], rel=1e-8)
    assert tunes[0] == 0 and tunes[8:] == [2, 3, 4]
    # the end segments carried on: 465 MHz per volt below, 275 MHz per volt above
    assert frequencies[0] == pytest.approx(590e6 - 0.45 * 465e6, rel=1e-6)
    assert frequencies[8:] == pytest.approx([913e6 + step * 275e6 for step in (0.7, 1.7, 2.7)], rel=1e-6)
    shorter = table(bench.oscillator_parameters({"curve": CURVE[:2], "edge": None}))[0]
    assert shorter == [0, 0.45, 0.65, 2, 3, 4, 5, 6, 7, 8, 9]


def test_oscillator_table_refuses_a_bad_curve():
    for curve in (CURVE[:1], CURVE[::-1], [(0.0, 1e8), *CURVE[1:]], [*CURVE[:-1], (1.3, -1.0)],
                  CURVE + [(1.4, 950e6), (1.5, 980e6), (1.6, 1e9)]):
        with pytest.raises(bench.BenchError):
            bench.oscillator_parameters({"curve": curve, "edge": None})


def test_oscillator_edge_crossings_in_order():
    text = bench.oscillator_parameters({"curve": CURVE, "edge": [-22e-12, -10e-12, 11e-12, 28e-12]})
    assert "rise10=-2.2e-11 rise30=-1e-11 rise70=1.1e-11 rise90=2.8e-11" in text


def prelim_values(preset_hz, gain=0.5):
    return {"preset_hz": preset_hz, "lock_gain": gain, "pfd_current": 26.6e-6, "resistance": 17.8e3,
            "capacitance": 18.5e-12}


def test_settling_plan_grows_with_the_start_error():
    near = bench.settle_plan(prelim_values(bench.TARGET_HZ))
    far = bench.settle_plan(prelim_values(bench.TARGET_HZ * 0.97))
    assert 40 < near < far < bench.SETTLE_MAX_CYCLES
    errors = bench.measure.linear_loop_errors(bench.PRESET_LATE, far, bench.PERIOD, 26.6e-6, 17.8e3, 18.5e-12,
                                              0.5, bench.SHUNT_CAPACITANCE, offset=-0.03 / 0.5)
    assert abs(bench.measure.mean_drift(errors)) <= bench.SETTLE_DRIFT


def test_settling_plan_fails_for_a_loop_that_never_settles():
    with pytest.raises(bench.BenchError):
        bench.settle_plan({**prelim_values(bench.TARGET_HZ), "pfd_current": 1e-9})


def test_state_nodes_take_the_pump_and_bias():
    names = ["time", "v(ref)", "v(xtraclk.vrep)", "v(xtraclk.xpump.ncas)", "v(xtraclk.xpump.xm1#body)",
             "v(xtraclk.xbias.gate)", "v(xtraclk.ibias_ring)", "v(xtraclk.xring.vbp)", "i(vdd)"]
    assert bench.state_nodes(names) == ["xtraclk.ibias_ring", "xtraclk.vrep", "xtraclk.xbias.gate",
                                        "xtraclk.xpump.ncas"]
    with pytest.raises(bench.BenchError):
        bench.state_nodes(["time", "v(ref)", "v(xtraclk.xbias.gate)"])


def test_curve_gain_is_the_segment_at_the_voltage():
    assert bench.curve_gain(CURVE, 0.9) == pytest.approx(19e6 / 0.05 / bench.TARGET_HZ)
    assert bench.curve_gain(CURVE, 1.2) == pytest.approx(55e6 / 0.2 / bench.TARGET_HZ)
    assert bench.curve_gain(CURVE, 0.5) == pytest.approx(93e6 / 0.2 / bench.TARGET_HZ)


def test_stand_in_carries_the_ring_bias_load():
    lines = bench.ring_bias_load()
    assert len(lines) == 2
    assert lines[0].startswith("xibiasdiode_copy ibias_ring ibias_ring ring_bias_source vss ")
    assert lines[1].startswith("xibiasres_copy ring_bias_source vss vss sky130_fd_pr__res_high_po")
    text = bench.top_level(set(), {"curve": CURVE, "edge": None})
    assert "xibiasdiode_copy ibias_ring" in text and "ring_vco" not in text.split("xoscillator")[1]


def test_curve_points_bracket_the_expected_lock_voltage():
    # 2 % slow at the preset: the lock is expected 44 mV above it at the nominal gain
    tunes = bench.curve_tunes(0.875, bench.TARGET_HZ / 1.02)
    expected = 0.875 + 0.02 / bench.NOMINAL_GAIN
    assert tunes[:4] == pytest.approx([0.825, 0.925, expected - 0.025, expected + 0.025])
    assert tunes[4:] == list(bench.CURVE_POINTS)
    # on frequency, the lock points fall halfway between the preset and the gain points
    assert bench.curve_tunes(0.875, bench.TARGET_HZ) == pytest.approx([0.825, 0.925, 0.85, 0.90, *bench.CURVE_POINTS])
    # 1.125 % slow, the lock points fall on the preset and a gain point and are left out
    near = bench.curve_tunes(0.875, bench.TARGET_HZ / 1.01125)
    assert len(near) == 6
    assert len(near) == len(set(round(tune, 6) for tune in near)) and min(
        abs(a - b) for a in [0.875, *near] for b in [0.875, *near] if a != b) >= bench.CURVE_SPACING


def test_curve_points_stay_inside_the_control_range():
    tunes = bench.curve_tunes(0.875, bench.TARGET_HZ / 1.5)
    assert max(tunes) <= bench.CONTROL_RANGE[1] + 1e-12


def test_comparator_stand_in_keeps_its_clock_load():
    text = bench.top_level({"window_comparator"}, {"curve": CURVE, "edge": None})
    lines = text.splitlines()
    comparator = next(index for index, line in enumerate(lines) if line.startswith("xcomparator"))
    assert lines[comparator].endswith(" window_comparator_model")
    assert lines[comparator + 1].split() == ["cclock_load", "ref", "vss", f"{bench.COMPARATOR_CLOCK_LOAD:g}"]
    assert "cclock_load" not in bench.top_level(set(), {"curve": CURVE, "edge": None})


def test_pump_gain_through_the_pfd_from_the_model_fit():
    fitted = {"fit": {"pump": {"gain": 32e-6, "code": 16}}, "reason": "", "wall": 0.0}
    assert bench.pfd_current({"folder": None}, set(), fitted) == pytest.approx(32e-6 * bench.RATIO / 16)
    with pytest.raises(bench.BenchError):
        bench.pfd_current({"folder": None}, {"charge_pump"}, fitted)


def test_raw_output_keeps_the_named_vectors(tmp_path):
    env = {"folder": tmp_path, "header": "header.spice", "netlist": "cells.spice"}
    deck, data = bench.write_deck(env, "settle", "title", [], "tran 1p 1n", ["v(ref)", "v(fb)"], set(), raw=True)
    text = deck.read_text()
    assert data.suffix == ".raw"
    assert ".save v(ref) v(fb)" in text and f"write {data}" in text and "wrdata" not in text
