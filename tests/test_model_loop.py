import re

import numpy as np
import pytest

from traclk import fit, measure, model_loop
from traclk.waveform import read_wrdata


def synthetic_fit(t1=2e-4, unit=1.67e-6):
    ring = {"fband": [400e6 * 1.068**band for band in range(16)], "vcenter": 0.875, "vlow": 0.45, "vhigh": 1.30,
            "tnom": 27.0}
    ring["fscale"] = ring["fband"][8]
    for name in fit.COEFFICIENTS:
        ring[name] = ring[name + "_u"] = ring[name + "_uu"] = 0.0
    ring.update(k1=0.47, k1_u=-0.05, k2=-0.2, k3=-0.1, k4=0.05, t1=t1, t1_u=-3e-4, t1v=-1.1e-3, t1vv=1.5e-3,
                t2=-8e-7, t2v=-5e-8)
    return {"vdd": 1.8, "temp": 27.0, "ring": ring,
            "loop": {"unit_up": unit, "unit_down": unit, "r1": 18e3, "c1": 20e-12, "c2": 0.3e-12, "r3": 10e3,
                     "c3": 0.2e-12, "reset_delay": 190e-12}}


def run_deck(folder, name, lines, stop, vectors, step="1n"):
    compiled = model_loop.compile_models(folder)
    deck = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    deck.write_text("\n".join([
        f"test {name}", *lines, ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        *(f"pre_osdi {path}" for path in compiled), f"tran {step} {stop} 0 {step}",
        f"wrdata {data} {' '.join(vectors)}", ".endc", ".end", ""]))
    model_loop.run(deck, timeout=300)
    return read_wrdata(data)


def test_ring_divider_matches_its_python_equations(tmp_path):
    record = synthetic_fit()
    cases = [(5, 0.70, -20.0, 13, 0.0, 1.8), (12, 1.10, 90.0, 16, 0.0, 1.8), (8, 0.875, 27.0, 12, 0.01, 1.8),
             (3, 1.45, 60.0, 14, 0.0, 1.8), (10, 0.875, 27.0, 16, 0.0, 0.0)]
    lines = [".param vdd=1.8", model_loop.model_card(record, phase0=0.3)]
    for index, (band, vtune, temp, ratio, detune, enable) in enumerate(cases):
        nodes = [f"vtune{index}", *(f"b{bit}_{index}" for bit in (3, 2, 1, 0)),
                 *(f"r{bit}_{index}" for bit in (4, 3, 2, 1, 0)), f"en{index}", f"temp{index}", f"det{index}"]
        levels = [vtune, *(1.8 * (band >> bit & 1) for bit in (3, 2, 1, 0)),
                  *(1.8 * (ratio >> bit & 1) for bit in (4, 3, 2, 1, 0)), enable, temp, detune]
        lines += [f"v{node} {node} 0 {level}" for node, level in zip(nodes, levels)]
        lines.append(f"nring{index} {' '.join(nodes)} fb{index} ring_divider_fit")
    wave = run_deck(tmp_path, "ring", lines, 400e-9, [f"v(fb{index})" for index in range(len(cases))])
    for index, (band, vtune, temp, ratio, detune, enable) in enumerate(cases):
        edges = measure.crossings(wave["time"], wave[f"v(fb{index})"], 0.9)
        if enable == 0:
            assert len(edges) == 0
            continue
        expected = float(fit.ring_frequency(record["ring"], band, vtune, temp, detune)) / ratio
        assert (len(edges) - 1) / (edges[-1] - edges[0]) == pytest.approx(expected, rel=2e-6)


def test_reference_clock_edges(tmp_path):
    record = synthetic_fit()
    wave = run_deck(tmp_path, "reference", [".param vdd=1.8", model_loop.model_card(record), "nref ref reference_fit"],
                    200e-9, ["v(ref)"])
    edges = measure.crossings(wave["time"], wave["v(ref)"], 0.9)
    assert edges == pytest.approx(model_loop.REFERENCE_START + np.arange(10) * 20e-9, abs=0.5e-12)


def test_pfd_pulses_follow_the_phase_error(tmp_path):
    record = synthetic_fit()
    lines = [".param vdd=1.8", f".include {model_loop.SUBCIRCUITS}", model_loop.model_card(record),
             ".model late reference_clock vdd=1.8 fref=50e6 first_edge=5.3e-9",
             "nref ref reference_fit", "nfb fb late", "vdd vdd 0 1.8",
             "xpfd ref fb up dn vdd 0 model_pfd reset_delay=190p"]
    wave = run_deck(tmp_path, "pfd", lines, 30e-9, ["v(up)", "v(dn)"])
    up = fit.pulse_width(wave["time"], wave["v(up)"], 0.9)
    down = fit.pulse_width(wave["time"], wave["v(dn)"], 0.9)
    # feedback 300 ps late: up leads by 300 ps, and dn lasts the reset path
    assert up - down == pytest.approx(300e-12, abs=2e-12)
    assert down == pytest.approx(190e-12, abs=5e-12)


def test_comparators_read_the_taps(tmp_path):
    record = synthetic_fit()
    lines = [".param vdd=1.8", f".include {model_loop.SUBCIRCUITS}", model_loop.model_card(record),
             "nref ref reference_fit", "vdd vdd 0 1.8", "vrep vrep 0 pwl(0 0.4 2u 1.4)",
             "vnarrow narrow 0 1.8", "vdrift drift 0 0",
             "xnarrow vrep ref narrow lonarrow hinarrow vdd 0 model_comparator",
             "xdrift vrep ref drift lodrift hidrift vdd 0 model_comparator"]
    wave = run_deck(tmp_path, "comparator", lines, 2e-6, ["v(lonarrow)", "v(hinarrow)", "v(lodrift)", "v(hidrift)"])
    slope = 1.0 / 2e-6
    for node, tap, rising in (("lonarrow", 0.795, False), ("hinarrow", 0.955, True),
                              ("lodrift", 0.55, False), ("hidrift", 1.20, True)):
        edges = measure.crossings(wave["time"], wave[f"v({node})"], 0.9, rising=rising)
        assert len(edges) == 1
        # read on the first reference edge past the tap
        assert 0 <= edges[0] - (tap - 0.4) / slope <= 20e-9 + 1e-9


def test_ac_deck_matches_numpy_and_the_plan(tmp_path):
    record = synthetic_fit()
    results = model_loop.ac_figures(record, tmp_path)
    assert set(results) == set(range(12, 17))
    for ratio, result in results.items():
        check = fit.loop_figures(result, ratio)
        assert result["ugf_hz"] == pytest.approx(check["ugf_hz"], rel=0.005)
        assert result["bw_hz"] == pytest.approx(check["bw_hz"], rel=0.005)
        assert result["pm_deg"] == pytest.approx(check["pm_deg"], abs=0.2)
    planned = {"icp": 14 * 1.67e-6, "kvco": 0.47 * 700e6, "r1": 18e3, "c1": 20e-12, "c2": 0.3e-12, "r3": 10e3,
               "c3": 0.2e-12}
    deck = tmp_path / "planned.sp"
    deck.write_text("\n".join(["planned loop", *model_loop.ac_deck_lines({14: planned}), ".control",
                               "ac dec 200 10k 1g", "meas ac ugf when vdb(fb_open14)=0 fall=1",
                               "meas ac bw when vdb(osc_closed14)=-3 fall=1", ".endc", ".end", ""]))
    output, _ = model_loop.run(deck, timeout=60)
    figures = dict(line.split("=")[:2] for line in output.splitlines() if line.startswith(("ugf", "bw")))
    assert float(figures["ugf                 "]) == pytest.approx(1.6e6, rel=0.03)
    assert float(figures["bw                  "]) == pytest.approx(2.4e6, rel=0.03)


def test_step_response_starts_late_and_pumps_up(tmp_path):
    record = synthetic_fit()
    band = fit.search_band(record["ring"], 16, 27.0, 1.8)
    errors = model_loop.step_response(record, tmp_path, band, 16, offset=1e-9, cycles=20)
    assert len(errors) == 20
    assert errors[0] == pytest.approx(1e-9, abs=1e-12)
    assert errors[1] < 0.9e-9 and errors[3] < 0.5e-9
    assert abs(errors[-1]) < 0.2e-9
    early = model_loop.step_response(record, tmp_path, band, 16, offset=-1e-9, cycles=8, name="early")
    assert early[0] == pytest.approx(-1e-9, abs=1e-12)
    assert early[1] > -0.9e-9
    stronger = model_loop.step_response(synthetic_fit(unit=2 * 1.67e-6), tmp_path, band, 16, cycles=8,
                                        name="stronger")
    assert stronger[2] < errors[2] - 100e-12


def test_step_response_does_not_follow_the_time_step(tmp_path, monkeypatch):
    record = synthetic_fit()
    band = fit.search_band(record["ring"], 16, 27.0, 1.8)
    coarse = model_loop.step_response(record, tmp_path, band, 16, cycles=12)
    original = model_loop.transient
    monkeypatch.setattr(model_loop, "transient", lambda *args, **kwargs: original(*args, **{**kwargs, "step": 0.2e-9}))
    fine = model_loop.step_response(record, tmp_path, band, 16, cycles=12, name="fine")
    assert fine == pytest.approx(coarse, abs=1e-12)


def test_ramp_holds_a_small_drift_and_fails_a_large_one(tmp_path):
    # the band is set by hand to the search's choice at -40 C, so lock comes at about 19 us and a short ramp follows
    gentle = synthetic_fit(t1=-1e-4)
    band = fit.search_band(gentle["ring"], 16, -40.0, 1.8)
    small = model_loop.ramp(gentle, tmp_path, 16, True, start=22e-6, duration=6e-6, band=band, name="small")
    assert small["settled"] and small["lock_held"] and small["held"]
    assert small["band"] == band and not small["band_changed"] and small["margin_v"] > 0.1
    # 36 % drift needs about 0.7 V of vctrl, so the loop leaves the control range and loses lock
    steep = synthetic_fit(t1=-2.5e-3)
    band = fit.search_band(steep["ring"], 16, -40.0, 1.8)
    large = model_loop.ramp(steep, tmp_path, 16, True, start=22e-6, duration=6e-6, band=band, name="large")
    assert large["settled"] and not large["held"] and large["margin_v"] < 0


def test_logic_gives_up_on_a_dead_ring(tmp_path):
    view, _ = model_loop.logic_transient(synthetic_fit(), tmp_path, "dead", 8e-6, temperature=27.0,
                                         writes=model_loop.startup_writes(16), ring="dead")
    time = view["time"]
    failed = model_loop.first_high(time, view["cal_fail"])
    assert failed is not None and not view["locked"].any()
    assert model_loop.falls_between(time, view["ring_en"], 0, failed) == 3
    # STATE: fail (6), stall cause (2), three restarts
    assert view["reg_read_data"][-1] == 6 | 2 << 3 | 3 << 5
    assert model_loop.codes_between(time, view["ratio"], 1e-6, time[-1]) == [16]


def pwl_value(source, when):
    numbers = [float(value) for value in re.search(r"pwl\((.*)\)", source).group(1).split()]
    times, values = numbers[0::2], numbers[1::2]
    return float(np.interp(when, times, values))


def test_register_bus_holds_each_write():
    writes = [(1e-6, model_loop.NDIV, 12), (1.24e-6, model_loop.CTRL, 5)]
    lines = {line.split()[0]: line for line in model_loop.register_bus(writes, [(2e-6, model_loop.STATUS)], 1.8)}

    def bus(name, width, when):
        return sum(int(pwl_value(lines[f"v{name}{bit}"], when) > 0.9) << bit for bit in range(width))

    # address and data from the write until well after the strobe falls, then the watched register
    for start, address, data in writes:
        for when in (start + 1e-9, start + 60e-9, start + 120e-9):
            assert bus("reg_address", 3, when) == address
            assert bus("reg_write_data", 8, when) == data
        assert pwl_value(lines["vreg_write"], start + 50e-9) == pytest.approx(1.8)
        assert pwl_value(lines["vreg_write"], start + 150e-9) == pytest.approx(0)
    assert bus("reg_address", 3, 0.5e-6) == model_loop.STATE
    assert bus("reg_address", 3, 1.6e-6) == model_loop.STATE
    assert bus("reg_address", 3, 2.5e-6) == model_loop.STATUS
    with pytest.raises(model_loop.ModelError):
        model_loop.register_bus([(1e-6, 1, 12), (1.1e-6, 0, 1)], [], 1.8)
    with pytest.raises(model_loop.ModelError):
        model_loop.register_bus(writes, [(1.1e-6, model_loop.STATUS)], 1.8)


def test_high_intervals_and_the_longest_in_both_orders():
    time = np.arange(10.0)
    level = np.array([0, 1, 1, 0, 0, 1, 1, 1, 1, 0], dtype=bool)
    assert model_loop.high_intervals(time, level) == [(1.0, 3.0), (5.0, 9.0)]
    assert model_loop.longest_high(time, level) == 4.0
    assert model_loop.longest_high(time, level[::-1]) == 4.0
    assert model_loop.longest_high(time, level, start=6.0) == 3.0
    assert model_loop.longest_high(time, level, end=2.0) == 1.0
    assert model_loop.high_intervals(time, np.arange(10) >= 7) == [(7.0, 9.0)]
    assert model_loop.longest_high(time, np.zeros(10, dtype=bool)) == 0.0


def test_reading_levels_and_codes():
    time = np.arange(10.0)
    level = np.array([0, 1, 1, 0, 0, 1, 1, 1, 1, 0], dtype=bool)
    assert model_loop.first_high(time, level) == 1.0
    assert model_loop.first_high(time, level, after=3.0) == 5.0
    assert model_loop.first_high(time, level, after=9.5) is None
    assert model_loop.held(time, level, 5.0, 8.0)
    assert not model_loop.held(time, level, 2.0, 6.0)
    assert model_loop.falls_between(time, level, 0.0, 9.0) == 2
    assert model_loop.falls_between(time, level, 3.5, 9.0) == 1
    code = np.array([8, 8, 12, 12, 14, 15, 15, 15, 15, 15])
    assert model_loop.codes_between(time, code, 0.0, 9.0) == [8, 12, 14, 15]
    assert model_loop.codes_between(time, code, 5.0, 9.0) == [15]
    assert model_loop.value_at(time, code, 3.5) == 12
    with pytest.raises(model_loop.ModelError):
        model_loop.held(time, level, 5.0, 12.0)
    with pytest.raises(model_loop.ModelError):
        model_loop.value_at(time, code, 10.5)


@pytest.mark.parametrize("time, level", [
    ([0.0, 1.0, 1.0, 2.0], [0, 1, 1, 0]),
    ([0.0, 1.0, 2.0], [0, 1]),
    ([0.0], [1]),
    ([0.0, float("nan"), 2.0], [0, 1, 0]),
])
def test_garbled_waves_fail(time, level):
    with pytest.raises(model_loop.ModelError):
        model_loop.high_intervals(time, level)


def test_falling_to():
    x = np.linspace(0.0, 1.0, 11)
    assert model_loop.falling_to(x, 1 - x, 0.25) == pytest.approx(0.75)
    assert model_loop.falling_to(x, 4 * (1 - x) ** 2, 0.25) == pytest.approx(0.5)
    with pytest.raises(model_loop.ModelError):
        model_loop.falling_to(x, np.ones(11), 0.25)
    with pytest.raises(model_loop.ModelError):
        model_loop.falling_to(x[::-1], 1 - x, 0.25)
    with pytest.raises(model_loop.ModelError):
        model_loop.falling_to(x, x - 1, 0.25)
    with pytest.raises(model_loop.ModelError):
        model_loop.falling_to(x, (1 - x)[:-1], 0.25)


def digital_wave(locked):
    time = np.arange(0.0, 20e-9, 0.5e-9)
    wave = {"time": time}
    for name in ("ref", "fb", *model_loop.LOGIC_OUTPUTS, *(f"band{bit}" for bit in range(4)),
                 *(f"ratio{bit}" for bit in range(5)), *(f"reg_read_data{bit}" for bit in range(8))):
        wave[f"v({name})"] = np.zeros(len(time))
    wave["v(band3)"] = np.full(len(time), 1.8)
    wave["v(locked)"] = locked(time)
    return wave


def test_digital_view_reads_levels_and_refuses_an_unknown():
    view = model_loop.digital_view(digital_wave(lambda time: np.where(time >= 10e-9, 1.8, 0.0)), 1.8)
    assert view["band"][0] == 8 and view["ratio"][0] == 0
    assert model_loop.first_high(view["time"], view["locked"]) == pytest.approx(10e-9)
    # one point in the middle is an edge, six in a row are an unknown level
    model_loop.digital_view(digital_wave(lambda time: np.where(np.isclose(time, 10e-9, rtol=0, atol=1e-13), 0.9, 0.0)), 1.8)
    with pytest.raises(model_loop.ModelError):
        model_loop.digital_view(digital_wave(lambda time: np.where((time > 5e-9) & (time < 9e-9), 0.9, 0.0)), 1.8)
    wave = digital_wave(lambda time: 0 * time)
    del wave["v(band3)"]
    with pytest.raises(model_loop.ModelError):
        model_loop.digital_view(wave, 1.8)


def test_port_headers_keep_the_order_and_the_directions():
    header = "\n".join(["class Vlng {", "    VL_IN8(&clock,0,0);", "    VL_INOUT16(&pads,11,0);",
                        "    VL_IN(&inputs,16,0);", "    VL_OUT8(&state,3,0);", "    VL_OUT(&outputs,30,0);", "};"])
    tables = model_loop.port_headers(header)
    assert tables["inputs"] == "VL_DATA(8,clock,0,0)\nVL_DATA(,inputs,16,0)\n"
    assert tables["outputs"] == "VL_DATA(8,state,3,0)\nVL_DATA(,outputs,30,0)\n"
    assert tables["inouts"] == "VL_DATA(16,pads,11,0)\n"


@pytest.mark.parametrize("header", ["", "VL_IN(&inputs,16,0);", "VL_OUT(&outputs,30,0);",
                                    "VL_INW(&inputs,99,0,4);\nVL_OUT(&outputs,30,0);", "VL_IN(&inputs,sixteen,0);"])
def test_port_headers_refuse_missing_and_wide_ports(header):
    with pytest.raises(model_loop.ModelError):
        model_loop.port_headers(header)


def test_verilator_logic_swaps_only_the_simulator(tmp_path):
    copy = model_loop.verilator_logic(tmp_path, tmp_path / "control_logic.so")
    original, swapped = model_loop.LOGIC.read_text().splitlines(), copy.read_text().splitlines()
    changed = [(old, new) for old, new in zip(original, swapped) if old != new]
    assert len(original) == len(swapped) and len(changed) == 1
    assert "ivlng" in changed[0][0] and "ivlng" not in changed[0][1]
    assert f'simulation = "{tmp_path / "control_logic.so"}"' in changed[0][1]
    assert changed[0][1].endswith("delay = 300e-12)")


def test_verilator_logic_fails_without_the_icarus_card(tmp_path, monkeypatch):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(model_loop.LOGIC.read_text().replace("ivlng", "other"))
    monkeypatch.setattr(model_loop, "LOGIC", garbled)
    with pytest.raises(model_loop.ModelError):
        model_loop.verilator_logic(tmp_path, tmp_path / "control_logic.so")


def test_edge_step_is_set_only_when_asked():
    record = synthetic_fit()
    assert "edge_step" not in model_loop.model_card(record)
    cards = model_loop.model_card(record, edge_step=5e-12).splitlines()
    assert len(cards) == 2 and all(card.endswith(" edge_step=5e-12") for card in cards)
