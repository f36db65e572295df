import json
import math
from pathlib import Path

import numpy as np
import pytest

from traclk import fit


def linear_ring(k1=0.5, t1=0.0, base=400e6, step=1.068):
    ring = {"fband": [base * step**band for band in range(16)], "vcenter": 0.875, "vlow": 0.45, "vhigh": 1.30,
            "tnom": 27.0}
    ring["fscale"] = ring["fband"][8]
    for name in fit.COEFFICIENTS:
        ring[name] = ring[name + "_u"] = ring[name + "_uu"] = 0.0
    ring["k1"], ring["t1"] = k1, t1
    return ring


def shaped_ring():
    ring = linear_ring(k1=0.5, t1=2e-4)
    ring.update(k1_u=-0.05, k1_uu=0.02, k2=-0.2, k2_u=0.03, k3=-0.1, k4=0.05, t1_u=-3e-4, t1_uu=1e-4,
                t1v=-1.1e-3, t1v_u=2e-4, t1vv=1.5e-3, t2=-8e-7, t2_u=2e-7, t2v=-5e-8, t2vv=4e-8)
    return ring


def bench_points(ring, corner_temp, swept=(0, 6, 8, 11, 15), heated=(6, 8, 11)):
    centre = ring["vcenter"]
    points = [(band, centre, corner_temp) for band in range(16)]
    sweep = (0.45, 0.6625, 1.0875, 1.30)
    points += [(band, vtune, corner_temp) for band in swept for vtune in sweep]
    for temp in (-40.0, 27.0, 105.0):
        if temp != corner_temp:
            points += [(band, vtune, temp) for band in heated for vtune in (0.45, centre, 1.30)]
    return [(band, vtune, temp, float(fit.ring_frequency(ring, band, vtune, temp))) for band, vtune, temp in points]


def loop_values(**changes):
    values = {"icp": 14 * 1.67e-6, "kvco": 0.47 * 700e6, "r1": 18e3, "c1": 20e-12, "c2": 0.3e-12,
              "r3": 10e3, "c3": 0.2e-12}
    values.update(changes)
    return values


def good_fit():
    return {"vdd": 1.8, "temp": 27.0, "ring": shaped_ring(),
            "loop": {"unit_up": 1.7e-6, "unit_down": 1.66e-6, "r1": 18e3, "c1": 20e-12, "c2": 0.3e-12,
                     "r3": 10e3, "c3": 0.2e-12, "reset_delay": 190e-12}}


# ring

@pytest.mark.parametrize("corner_temp", [27.0, 105.0, -40.0])
def test_fit_ring_recovers_known_ring(corner_temp):
    truth = shaped_ring()
    ring = fit.fit_ring(bench_points(truth, corner_temp), 1.8)
    for name in fit.COEFFICIENTS:
        for suffix in ("", "_u", "_uu"):
            floor = 1e-8 if name.startswith("k") else 1e-12
            assert ring[name + suffix] == pytest.approx(truth[name + suffix], rel=1e-6, abs=floor)
    assert ring["fband"] == pytest.approx(truth["fband"], rel=1e-8)
    assert ring["fit_error_pct"] < 1e-6
    for band, vtune, temp in ((3, 0.7, -20.0), (12, 1.2, 90.0), (7, 0.875, 105.0)):
        assert fit.ring_frequency(ring, band, vtune, temp) == pytest.approx(
            fit.ring_frequency(truth, band, vtune, temp), rel=1e-6)


def test_fit_ring_keeps_the_sign_of_the_drift():
    for t1 in (-4e-4, 4e-4):
        truth = linear_ring(t1=t1)
        ring = fit.fit_ring(bench_points(truth, 27.0), 1.8)
        assert ring["t1"] == pytest.approx(t1, rel=1e-6)
        assert math.copysign(1, fit.drift_pct(ring, 8, 0.875)) == math.copysign(1, t1)


def test_fit_ring_needs_three_temperatures():
    points = [point for point in bench_points(shaped_ring(), 27.0) if point[2] != 105.0]
    with pytest.raises(fit.FitError, match="three temperatures"):
        fit.fit_ring(points, 1.8)


def test_fit_ring_needs_a_vtune_sweep_and_every_band():
    points = bench_points(shaped_ring(), 27.0)
    with pytest.raises(fit.FitError, match="band 4"):
        fit.fit_ring([point for point in points if point[0] != 4], 1.8)
    with pytest.raises(fit.FitError, match="vtune sweep"):
        fit.fit_ring([point for point in points if point[0] != 8 or point[1] not in (0.6625, 1.0875)], 1.8)
    with pytest.raises(fit.FitError, match="band 8 needs six"):
        fit.fit_ring([point for point in points if point[0] != 8 or point[2] != -40.0], 1.8)


def test_fit_ring_rejects_a_bad_frequency():
    points = bench_points(shaped_ring(), 27.0)
    points[5] = (*points[5][:3], float("nan"))
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_ring(points, 1.8)


def test_lock_vtune_and_gain_of_linear_ring():
    ring = linear_ring(k1=0.5)
    hz = ring["fband"][8]
    # 0.5 of f per volt: 750 MHz needs (750 / f8 - 1) / 0.5 above vcenter
    expected = 0.875 + (750e6 / hz - 1) / 0.5
    assert fit.lock_vtune(ring, 8, 15, 27.0, 1.8) == pytest.approx(expected, abs=1e-6)
    assert fit.ring_gain(ring, 8, 0.875, 27.0) == pytest.approx(0.5 * hz, rel=1e-6)


def test_drift_of_linear_term():
    ring = linear_ring(t1=-5e-4)
    expected = 100 * ((1 - 5e-4 * 78) / (1 + 5e-4 * 67) - 1)
    assert fit.drift_pct(ring, 8, 0.875) == pytest.approx(expected, rel=1e-9)
    assert fit.drift_pct(ring, 8, 0.875) == pytest.approx(-7.015, abs=0.01)


def test_search_band_lands_inside_the_narrow_window():
    ring = linear_ring(k1=0.5)
    # bands 10 and 11 both lock inside 0.795 to 0.955 V at 800 MHz; the search reads 8, 12, 10
    assert fit.search_band(ring, 16, 27.0, 1.8) == 10
    band = fit.search_band(ring, 12, 27.0, 1.8)
    assert 0.795 <= fit.lock_vtune(ring, band, 12, 27.0, 1.8) <= 0.955


def test_search_band_stops_at_the_ends():
    ring = linear_ring(k1=0.5)
    assert fit.search_band(ring, 31, 27.0, 1.8) == 15
    # four steps from 8 reach band 1 at the slow end; band 0 reads low as well, so it is kept
    assert fit.search_band(ring, 4, 27.0, 1.8) == 0


def test_search_band_fifth_step_takes_the_neighbour():
    ring = linear_ring(k1=0.5)
    # a target just inside band 1's window: the four steps end on band 2, read low, and the
    # fifth step moves to band 1
    target = ring["fband"][1] * (1 + 0.5 * 0.05)
    ratio = target / fit.REFERENCE_HZ
    assert fit.search_band(ring, ratio, 27.0, 1.8) == 1


def test_search_band_keeps_the_fourth_band_across_the_window():
    # 12 % steps are wider than the window: the search reads 8 high, 12 low, 10 low, 9 low,
    # then 8 high again, so the fourth band is kept
    ring = linear_ring(k1=0.5, step=1.12)
    ratio = ring["fband"][8] * 1.06 / fit.REFERENCE_HZ
    assert fit.search_band(ring, ratio, 27.0, 1.8) == 9
    assert fit.lock_vtune(ring, 9, ratio, 27.0, 1.8) < 0.795
    assert fit.lock_vtune(ring, 8, ratio, 27.0, 1.8) > 0.955


# filter

def node_voltages(values, frequency, node):
    voltages = []
    for hz in frequency:
        s = 2j * np.pi * hz
        g1, g3 = 1 / values["r1"], 1 / values["r3"]
        matrix = np.array([[s * values["c2"] + g1 + g3, -g1, -g3],
                           [-g1, g1 + s * values["c1"], 0],
                           [-g3, 0, g3 + s * values["c3"]]])
        current = np.zeros(3, dtype=complex)
        current[node] = 1
        voltages.append(np.linalg.solve(matrix, current))
    voltages = np.array(voltages)
    # (v(vctrl), v(zero), v(vtune)) as the bench reads them
    return voltages[:, 0], voltages[:, 1], voltages[:, 2]


def three_runs(values, frequency):
    return [node_voltages(values, frequency, node) for node in range(3)]


def test_fit_filter_recovers_known_values():
    values = {"r1": 18.2e3, "c1": 20.3e-12, "c2": 0.31e-12, "r3": 9.9e3, "c3": 0.21e-12}
    frequency = np.logspace(4, 8.5, 46)
    result = fit.fit_filter(frequency, *three_runs(values, frequency))
    for name, value in values.items():
        assert result[name] == pytest.approx(value, rel=1e-6)
    assert result["fit_error_pct"] < 1e-4


def test_fit_filter_tells_c2_from_c3():
    # swapping C2 and C3 changes the ripple pole and the third pole, so the fit must follow
    values = {"r1": 18e3, "c1": 20e-12, "c2": 0.2e-12, "r3": 10e3, "c3": 0.4e-12}
    frequency = np.logspace(4, 8.5, 46)
    result = fit.fit_filter(frequency, *three_runs(values, frequency))
    assert result["c2"] == pytest.approx(0.2e-12, rel=1e-6)
    assert result["c3"] == pytest.approx(0.4e-12, rel=1e-6)


def test_fit_filter_needs_complete_runs():
    frequency = np.logspace(4, 8.5, 46)
    values = {"r1": 18e3, "c1": 20e-12, "c2": 0.3e-12, "r3": 10e3, "c3": 0.2e-12}
    first, second, third = three_runs(values, frequency)
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency, first[:2], second, third)
    with pytest.raises(fit.FitError):
        fit.fit_filter(frequency[:5], *([value[:5] for value in run] for run in (first, second, third)))
    with pytest.raises(fit.FitError, match="not a positive"):
        fit.fit_filter(frequency, first, second, tuple(-value for value in third))


# linear loop

def test_loop_figures_match_the_second_order_hand_value():
    # with C2 and C3 negligible, L = a (1 + s R1 C1) / s^2 with a = Icp Kvco / (N C1)
    icp, kvco, ratio, r1, c1 = 20e-6, 300e6, 14, 18e3, 20e-12
    values = loop_values(icp=icp, kvco=kvco, r1=r1, c1=c1, c2=1e-20, r3=1.0, c3=1e-20)
    a, tau = icp * kvco / (ratio * c1), r1 * c1
    omega = math.sqrt((a * a * tau * tau + math.sqrt(a**4 * tau**4 + 4 * a * a)) / 2)
    delay = 10e-9
    result = fit.loop_figures(values, ratio, delay=delay)
    assert result["ugf_hz"] == pytest.approx(omega / (2 * math.pi), rel=1e-3)
    assert result["pm_deg"] == pytest.approx(math.degrees(math.atan(omega * tau) - omega * delay), abs=0.05)
    zeta = tau * math.sqrt(a) / 2
    spread = 1 + 2 * zeta * zeta
    bandwidth = math.sqrt(a) * math.sqrt(spread + math.sqrt(spread * spread + 1)) / (2 * math.pi)
    assert fit.loop_figures(values, ratio, delay=0)["bw_hz"] == pytest.approx(bandwidth, rel=1e-3)


def test_loop_figures_at_the_planned_point():
    # N = 14: unity gain near 1.6 MHz, 63 deg with the half-period delay, 2.4 MHz closed loop
    result = fit.loop_figures(loop_values(), 14)
    assert result["ugf_hz"] == pytest.approx(1.6e6, rel=0.03)
    assert result["pm_deg"] == pytest.approx(63, abs=1)
    assert result["bw_hz"] == pytest.approx(2.4e6, rel=0.03)
    # the delay costs 360 f T/2 at the unity-gain frequency
    undelayed = fit.loop_figures(loop_values(), 14, delay=0)
    assert undelayed["pm_deg"] - result["pm_deg"] == pytest.approx(360 * result["ugf_hz"] * 10e-9, abs=0.1)


def test_loop_figures_follow_the_loop_gain():
    base = fit.loop_figures(loop_values(), 14)
    double = fit.loop_figures(loop_values(icp=2 * 14 * 1.67e-6), 14)
    half = fit.loop_figures(loop_values(kvco=0.5 * 0.47 * 700e6), 14)
    assert double["bw_hz"] > 1.5 * base["bw_hz"]
    assert half["bw_hz"] < 0.7 * base["bw_hz"]


def test_worst_figures_in_both_orders():
    results = {12: {"bw_hz": 2.0e6, "pm_deg": 58.0}, 14: {"bw_hz": 2.5e6, "pm_deg": 63.0},
               16: {"bw_hz": 3.1e6, "pm_deg": 61.0}}
    worst = fit.worst_figures(results)
    assert (worst["bw_min_hz"], worst["bw_min_ratio"]) == (2.0e6, 12)
    assert (worst["bw_max_hz"], worst["bw_max_ratio"]) == (3.1e6, 16)
    assert (worst["pm_min_deg"], worst["pm_min_ratio"]) == (58.0, 12)
    reversed_results = {12: {"bw_hz": 3.1e6, "pm_deg": 61.0}, 14: {"bw_hz": 2.5e6, "pm_deg": 63.0},
                        16: {"bw_hz": 2.0e6, "pm_deg": 58.0}}
    worst = fit.worst_figures(reversed_results)
    assert (worst["bw_min_ratio"], worst["bw_max_ratio"], worst["pm_min_ratio"]) == (16, 12, 16)
    with pytest.raises(fit.FitError):
        fit.worst_figures({})


def test_pulse_width_of_known_pulse():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-10
    value = np.array([0, 0, 1.8, 1.8, 0, 0, 0])
    # rises through 0.9 V at 150 ps, falls through it at 350 ps
    assert fit.pulse_width(time, value, 0.9) == pytest.approx(200e-12)
    with pytest.raises(fit.FitError):
        fit.pulse_width(time, value, 0.9, after=2e-10)
    with pytest.raises(fit.FitError, match="never falls"):
        fit.pulse_width(time[:4], value[:4], 0.9)


# checks and storage

def test_check_fit_accepts_a_complete_fit():
    assert fit.check_fit(good_fit())


@pytest.mark.parametrize("name", fit.TEMPERATURE_COEFFICIENTS)
def test_check_fit_fails_a_missing_temperature_coefficient(name):
    broken = good_fit()
    del broken["ring"][name]
    with pytest.raises(fit.FitError, match=name):
        fit.check_fit(broken)


def test_check_fit_fails_a_zero_temperature_term():
    broken = good_fit()
    for name in fit.TEMPERATURE_COEFFICIENTS:
        for suffix in ("", "_u", "_uu"):
            broken["ring"][name + suffix] = 0.0
    with pytest.raises(fit.FitError, match="temperature term is zero"):
        fit.check_fit(broken)


def test_check_fit_fails_bad_values():
    for change in (lambda record: record["loop"].update(r1=float("nan")),
                   lambda record: record["loop"].update(c1=-1e-12),
                   lambda record: record["ring"]["fband"].pop(),
                   lambda record: record.pop("loop"),
                   lambda record: record.pop("vdd")):
        broken = good_fit()
        change(broken)
        with pytest.raises(fit.FitError):
            fit.check_fit(broken)


def test_save_and_load(tmp_path):
    path = tmp_path / "fit.json"
    fit.save(good_fit(), path, command="python3 benches/model.py --fit-only")
    loaded = fit.load(path)
    assert loaded["command"] == "python3 benches/model.py --fit-only"
    assert loaded["ring"]["t1"] == good_fit()["ring"]["t1"]
    path.write_text(json.dumps(good_fit())[:-20])
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.load(path)
    with pytest.raises(fit.FitError, match="cannot read"):
        fit.load(tmp_path / "missing.json")


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_generated_corner_fits_load(corner):
    record = fit.load(Path(__file__).parent / "cases" / f"model_fit_{corner}.json")
    assert record["corner"] == corner
    assert "benches/model.py" in record["command"]
    # ss runs slow and hot, ff fast and cold, at band 8 and vcenter at the corner's temperature
    hz = fit.ring_frequency(record["ring"], 8, record["ring"]["vcenter"], record["temp"])
    assert (hz < 550e6) if corner == "ss" else (hz > 850e6)


def test_pump_units_take_the_gain_through_the_pfd():
    from traclk.block_fit import pump_units

    # 1.7 and 1.6 uA of dc current a unit, 22 uA through the pfd at code 16
    up, down = pump_units(1.7e-6, 1.6e-6, 22e-6, code=16)
    assert (up + down) / 2 * 16 == pytest.approx(22e-6, rel=1e-9)
    assert up / down == pytest.approx(1.7 / 1.6, rel=1e-9)
    assert up == pytest.approx(1.7e-6 * 22 / (16 * 1.65), rel=1e-9)
    up, down = pump_units(1.6e-6, 1.7e-6, 22e-6, code=16)
    assert up < down
    assert pump_units(1.7e-6, 1.6e-6, 44e-6, code=16)[0] == pytest.approx(2 * 1.7e-6 * 22 / (16 * 1.65))


def test_pump_units_refuse_a_missing_or_wrong_gain():
    from traclk.block_fit import BlockFitError, pump_units

    for values in ((1.7e-6, 1.6e-6, 0.0), (1.7e-6, 1.6e-6, -22e-6), (0.0, 1.6e-6, 22e-6),
                   (1.7e-6, 1.6e-6, float("nan"))):
        with pytest.raises(BlockFitError):
            pump_units(*values, code=16)


def test_band_search_reads_bands_in_the_logic_order():
    # lock voltage above the window below band 11, inside at bands 11 and 12
    read = []

    def reading(band):
        read.append(band)
        return 1 if band < 11 else 0 if band <= 12 else -1

    assert fit.band_search(reading) == 12
    assert read == [8, 12]
    read.clear()
    assert fit.band_search(lambda band: read.append(band) or (1 if band < 11 else -1)) == 11
    assert read == [8, 12, 10, 11, 10]


def test_cold_ring_runs_hold_their_step(tmp_path, monkeypatch):
    from traclk import block_fit

    class Stop(Exception):
        pass

    def capture(env, name, circuit, control, inverter=True):
        captured.extend(line for line in control if line.startswith("tran "))
        raise Stop

    captured = []
    monkeypatch.setattr(block_fit, "simulate", capture)
    env = {"vdd": 1.8, "folder": tmp_path}
    points = [(0, 0.875, -40.0, 500e6), (0, 0.875, 27.0, 500e6), (15, 0.875, -40.0, 1e9)]
    with pytest.raises(Stop):
        block_fit.ring_runs(env, "ring", points)
    steps = [float(line.split()[1]) for line in captured]
    assert steps == pytest.approx([block_fit.COLD_STEP, 40e-12, 20e-12], rel=1e-3)
