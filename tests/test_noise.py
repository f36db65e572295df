import math
from pathlib import Path

import numpy as np
import pytest

from traclk import isf, noise

CASES = Path(__file__).parent / "cases"
PERIOD = 1.25e-9


def nominal(**changes):
    values = dict(pump_current=26.7e-6, kvco=376e6, r1=18e3, c1=20e-12, c2=0.3e-12, r3=10e3, c3=0.2e-12)
    values.update(changes)
    return noise.Loop(**values)


# integration

def test_flat_phase_noise_gives_known_jitter():
    f = noise.frequency_grid()
    # 2 x 1e-10 x (25 MHz - 10 kHz) rad^2, over 2 pi 800 MHz
    expected = math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 800e6) * 1e12
    assert expected == pytest.approx(14.07, abs=0.01)
    assert noise.jitter_ps(f, np.full_like(f, -100.0), 800e6) == pytest.approx(expected, rel=1e-6)
    assert noise.jitter_ps(f, np.full_like(f, -97.0), 800e6) == pytest.approx(expected * 10 ** 0.15, rel=1e-6)
    assert noise.jitter_ps(f, np.full_like(f, -100.0), 400e6) == pytest.approx(2 * expected, rel=1e-6)


def test_falling_phase_noise_integrates_on_a_log_grid():
    # -60 dBc/Hz at 10 kHz falling 20 dB a decade: 2 x 1e-6 x 1e8 x (1/1e4 - 1/25e6)
    f = noise.frequency_grid()
    level = -60 - 20 * np.log10(f / 1e4)
    expected = math.sqrt(2e2 * (1 / 1e4 - 1 / 25e6)) / (2 * math.pi * 800e6) * 1e12
    assert noise.jitter_ps(f, level, 800e6) == pytest.approx(expected, rel=1e-3)


def test_dbc_is_half_the_phase_density():
    assert noise.to_dbc(2e-10) == pytest.approx(-100.0)


def test_bad_phase_noise_fails():
    f = noise.frequency_grid()
    level = np.full_like(f, -100.0)
    level[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.jitter_ps(f, level, 800e6)
    with pytest.raises(noise.NoiseError):
        noise.jitter_ps(f[::-1], np.full_like(f, -100.0), 800e6)
    with pytest.raises(noise.NoiseError):
        noise.jitter_ps(f, np.full(len(f) - 1, -100.0), 800e6)


# loop transfer

def first_order():
    # C1 so large that R1 alone remains, C2 and C3 so small that they vanish
    return nominal(c1=1.0, c2=1e-30, r3=1e-9, c3=1e-30, delay=0.0)


def test_first_order_loop_at_its_crossover():
    loop = first_order()
    crossover = loop.pump_current * loop.r1 * loop.kvco / (2 * math.pi * loop.ratio)
    assert abs(noise.open_loop(loop, crossover)) == pytest.approx(1.0, rel=1e-6)
    transfer = noise.output_transfers(loop, np.array([crossover]))
    assert transfer["oscillator"][0] == pytest.approx(0.5, rel=1e-6)
    assert transfer["reference"][0] == pytest.approx(0.5 * loop.ratio ** 2, rel=1e-6)
    # a tenth of the crossover: the error transfer is (f / fc)^2 / (1 + (f / fc)^2)
    transfer = noise.output_transfers(loop, np.array([crossover / 10]))
    assert transfer["oscillator"][0] == pytest.approx(0.01 / 1.01, rel=1e-6)


def test_sampling_delay_only_turns_the_phase():
    with_delay, without = nominal(), nominal(delay=0.0)
    f = 1.6e6
    ratio = noise.open_loop(with_delay, f) / noise.open_loop(without, f)
    assert abs(ratio) == pytest.approx(1.0, rel=1e-9)
    assert np.angle(ratio) == pytest.approx(-2 * math.pi * f * 10e-9, rel=1e-9)


def test_filter_at_low_frequency():
    loop = nominal()
    f = 1.0
    total = loop.c1 + loop.c2 + loop.c3
    assert abs(noise.filter_impedance(loop, f)) == pytest.approx(1 / (2 * math.pi * f * total), rel=1e-6)
    # a series source divides across the capacitors on its two sides, the larger taking less
    assert abs(noise.r1_transfer(loop, f)) == pytest.approx(loop.c1 / total, rel=1e-6)
    assert abs(noise.r3_transfer(loop, f)) == pytest.approx((loop.c1 + loop.c2) / total, rel=1e-6)
    loop = nominal(c1=0.1e-12)
    total = loop.c1 + loop.c2 + loop.c3
    assert abs(noise.r1_transfer(loop, f)) == pytest.approx(loop.c1 / total, rel=1e-6)


def test_nominal_loop_crosses_near_its_plan():
    f = np.logspace(5, 8, 3001)
    gain = np.abs(noise.open_loop(nominal(), f))
    crossover = f[np.argmin(np.abs(gain - 1))]
    assert 1.2e6 < crossover < 2.2e6


def test_bad_loop_parameters_fail():
    with pytest.raises(noise.NoiseError):
        nominal(pump_current=-26.7e-6)
    with pytest.raises(noise.NoiseError):
        nominal(kvco=float("nan"))
    with pytest.raises(noise.NoiseError):
        nominal(ratio=0)


# ring phase noise and sampling

def test_white_ring_noise_by_hajimiri():
    f = np.array([1e5, 1e6])
    g = np.full(8, 1e12)
    white = np.full(8, 4e-23)
    density = noise.ring_phase_density(f, g, white, {}, 1e4, 1.0, nodes=8)
    assert density == pytest.approx(8 * 1e24 * 4e-23 / (2 * math.pi * f) ** 2, rel=1e-9)


def test_white_ring_noise_weights_the_sensitivity_rms():
    # a sine sensitivity has a zero mean and a mean square of half its peak squared, so
    # weighting by the square of the mean would give no white term at all
    f = np.array([1e6])
    g = 1e12 * np.sin(np.arange(8) * 2 * math.pi / 8 + 0.3)
    white = np.full(8, 4e-23)
    density = noise.ring_phase_density(f, g, white, {}, 1e4, 1.0, nodes=8)
    assert density[0] == pytest.approx(8 * 0.5e24 * 4e-23 / (2 * math.pi * 1e6) ** 2, rel=1e-9)


def test_flicker_follows_the_sensitivity_mean():
    f = np.array([1e5])
    phase = np.arange(8) * 2 * math.pi / 8
    # a zero-mean sensitivity gives no flicker upconversion, an offset one does
    balanced = 1e12 * np.cos(phase)
    flicker = {"device": np.full(8, 1e-20)}
    zero = np.zeros(8)
    assert noise.ring_phase_density(f, balanced, zero, flicker, 1e4, 1.0)[0] == pytest.approx(0.0, abs=1e-30)
    offset = balanced + 2e11
    expected = 8 * (2e11 * 1e-10) ** 2 * (1e4 / 1e5) / (2 * math.pi * 1e5) ** 2
    assert noise.ring_phase_density(f, offset, zero, flicker, 1e4, 1.0)[0] == pytest.approx(expected, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.ring_phase_density(f, offset, zero, {"device": np.full(8, -1e-20)}, 1e4, 1.0)


def test_folding_keeps_the_variance():
    spectrum_f = np.logspace(0, 9, 901)
    spectrum = np.full_like(spectrum_f, 1e-16)
    f = np.linspace(1e3, 25e6, 2001)
    folded = noise.folded_density(f, spectrum_f, spectrum, 50e6)
    # white to 1 GHz sampled at 50 MHz lands 40 times over in 0 to 25 MHz
    assert np.median(folded) == pytest.approx(40e-16, rel=0.02)
    assert np.trapezoid(folded, f) == pytest.approx(1e-16 * 1e9, rel=0.02)


# impulse sensitivity

def synthetic_edges(kicks, shifts, count=60):
    """Eight phases of a ring, each edge moved early by the phase shifts of the kicks before it."""
    reference, kicked = {}, {}
    for node in range(8):
        for rising in (True, False):
            edges = (np.arange(count) + node / 8 + (0.0 if rising else 0.5)) * PERIOD
            reference[(f"r{node}", rising)] = edges
            lead = np.zeros_like(edges)
            for kick, shift in zip(kicks, shifts):
                lead += np.where(edges > kick, shift / (2 * math.pi) * PERIOD, 0.0)
            kicked[(f"r{node}", rising)] = edges - lead
    return reference, kicked


def test_kick_times_cover_every_phase():
    kicks = isf.kick_times(5e-9, PERIOD, 24, 2, 7)
    phase = ((kicks - 5e-9) / PERIOD) % 1
    assert sorted(np.round(phase * 24).astype(int) % 24) == list(range(24))
    assert np.diff(kicks) == pytest.approx(np.full(23, (2 + 7 / 24) * PERIOD))
    with pytest.raises(isf.IsfError):
        isf.kick_times(5e-9, PERIOD, 24, 2, 6)


def test_isf_from_known_shift():
    kicks = isf.kick_times(3 * PERIOD + 0.1e-9, PERIOD, 12, 3, 5)
    shifts = 2e-3 * np.sin(2 * math.pi * kicks / PERIOD) + 5e-4
    reference, kicked = synthetic_edges(kicks, shifts)
    found_phase, found = isf.phase_shifts(reference, kicked, kicks, PERIOD, "r0")
    # the phase is read on the kicked run, which earlier kicks have moved ahead
    lead = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
    assert found_phase == pytest.approx(2 * math.pi * ((kicks / PERIOD + lead / (2 * math.pi)) % 1), abs=1e-9)
    assert found == pytest.approx(shifts, abs=1e-9)
    # late edges read as a negative shift
    reference, kicked = synthetic_edges(kicks, -shifts)
    _, found = isf.phase_shifts(reference, kicked, kicks, PERIOD, "r0")
    assert found == pytest.approx(-shifts, abs=1e-9)


def test_isf_phase_is_taken_from_the_kicked_node():
    kicks = isf.kick_times(3 * PERIOD + 0.1e-9, PERIOD, 12, 3, 5)
    reference, kicked = synthetic_edges(kicks, np.full(12, 1e-3))
    phase_r0, _ = isf.phase_shifts(reference, kicked, kicks, PERIOD, "r0")
    phase_r2, _ = isf.phase_shifts(reference, kicked, kicks, PERIOD, "r2")
    # r2 rises a quarter period after r0
    assert (phase_r0 - phase_r2) % (2 * math.pi) == pytest.approx(np.full(12, math.pi / 2), abs=1e-6)


def test_isf_fails_on_missing_or_stray_edges():
    kicks = isf.kick_times(3 * PERIOD + 0.1e-9, PERIOD, 12, 3, 5)
    reference, kicked = synthetic_edges(kicks, np.full(12, 1e-3))
    partial = dict(reference)
    del partial[("r3", True)]
    with pytest.raises(isf.IsfError):
        isf.phase_shifts(partial, kicked, kicks, PERIOD, "r0")
    with pytest.raises(isf.IsfError):
        isf.phase_shifts(reference, kicked, kicks, PERIOD, "r9")
    # a kick that moves the edges by half a period is no small kick
    reference, kicked = synthetic_edges(kicks, np.full(12, 2.0))
    with pytest.raises(isf.IsfError):
        isf.phase_shifts(reference, kicked, kicks, PERIOD, "r0")


def test_moments_of_known_function():
    phase = np.random.default_rng(1).permutation(np.arange(32) * 2 * math.pi / 32)
    values = 0.1 + 0.4 * np.cos(phase)
    rms, mean = isf.moments(phase, values)
    assert mean == pytest.approx(0.1, abs=1e-12)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.08), rel=1e-9)
    with pytest.raises(isf.IsfError):
        isf.moments(phase[:3], values[:3])
    with pytest.raises(isf.IsfError):
        isf.moments(np.append(phase, phase[0]), np.append(values, 0.0))


# ngspice output

def test_noise_summary_by_device():
    totals = noise.parse_totals((CASES / "noise_summary.txt").read_text())
    white, flicker = noise.densities(totals, 100.0)
    device = "m.xn.msky130_fd_pr__nfet_01v8"
    assert flicker[device] == pytest.approx(3.2e-10 ** 2 / 100)
    assert white[device] == pytest.approx(2.4e-10 ** 2 / 100)
    assert white["r.xr1.rbody"] == pytest.approx(5e-20 / 100)
    assert flicker["m.xp.msky130_fd_pr__pfet_01v8"] == 0.0
    white, flicker = noise.densities(totals, 100.0, "inoise")
    assert flicker[device] == pytest.approx(1.6e-6 ** 2 / 100)


def test_garbled_noise_summary_fails():
    text = (CASES / "noise_summary.txt").read_text()
    with pytest.raises(noise.NoiseError):
        noise.parse_totals(text.replace("2.000000000000e-10\n", "nan\n", 1))
    with pytest.raises(noise.NoiseError):
        noise.parse_totals(text.replace("= 2.000000000000e-10\n", "= -2.000000000000e-10\n", 1))
    # a device dropped from the summary leaves the rest short of the total
    missing = "\n".join(line for line in text.splitlines() if "r.xr1" not in line)
    with pytest.raises(noise.NoiseError):
        noise.densities(noise.parse_totals(missing), 100.0)
    with pytest.raises(noise.NoiseError):
        noise.densities(noise.parse_totals(""), 100.0)


def test_garbled_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / "noise_spectrum_garbled.txt")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")
    good = tmp_path / "spectrum.txt"
    good.write_text("frequency onoise_spectrum\n1e3 2e-6\n1e4 1e-6\n")
    f, density = noise.read_spectrum(good)
    assert f == pytest.approx([1e3, 1e4]) and density == pytest.approx([2e-6, 1e-6])


def test_flicker_slope():
    assert noise.flicker_exponent(1e-20, 1e-22) == pytest.approx(1.0)
    with pytest.raises(noise.NoiseError):
        noise.flicker_exponent(1e-22, 1e-20)
    with pytest.raises(noise.NoiseError):
        noise.flicker_exponent(0.0, 1e-22)


def test_environment_must_be_complete(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 105\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    variables = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                 "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.71"}
    env = noise.environment(variables)
    assert env.temperature == 105 and env.vdd == 1.71
    for name in variables:
        with pytest.raises(noise.NoiseError):
            noise.environment({key: value for key, value in variables.items() if key != name})
    with pytest.raises(noise.NoiseError):
        noise.environment({**variables, "SIGNOFF_VDD": "1.8V"})
    header.write_text("* no temperature\n")
    with pytest.raises(noise.NoiseError):
        noise.environment(variables)
    assert noise.environment({**variables, "SIGNOFF_TEMP": "-40"}).temperature == -40


# the budget from measured inputs

def quiet(**changes):
    phase = np.arange(8) * 2 * math.pi / 8
    ring = noise.RingSensitivity(phase=phase, shift=np.zeros(8), sensitivity=np.zeros(8),
                                 linearity=0.0, swing=1.8, samples={}, vbn=0.6, vbp=1.1, capacitance=150e-15)
    values = dict(band=11, vtune=0.93, hz=800e6, ring=ring, stage_white=np.zeros(8), stage_flicker={},
                  ring_exponent=1.0, bias_white=0.0, bias_flicker=0.0, bias_exponent=1.0, vbp_share=0.7, duty=0.01,
                  pump_white=0.0, pump_flicker=0.0, pump_exponent=1.0,
                  receiver_f=np.array([1e3, 1e10]), receiver_spectrum=np.array([1e-40, 1e-40]),
                  receiver_gain=20.0, temperature=27.0, cpu=0.0, seconds={})
    values.update(changes)
    return noise.Measurements(**values)


def test_budget_of_r1_alone(tmp_path):
    loop = nominal()
    result = noise.combine(loop, quiet(), tmp_path)
    f = noise.frequency_grid()
    density = 4 * noise.BOLTZMANN * 300.15 * loop.r1 * noise.output_transfers(loop, f)["r1"]
    assert result.parts["r1"] == pytest.approx(noise.jitter_ps(f, noise.to_dbc(density), 800e6), rel=1e-9)
    hot = noise.combine(loop, quiet(temperature=105.0), tmp_path)
    assert hot.parts["r1"] / result.parts["r1"] == pytest.approx(math.sqrt(378.15 / 300.15), rel=1e-9)
    assert result.total_ps == pytest.approx(math.sqrt(sum(value ** 2 for value in result.parts.values())),
                                            rel=1e-6)
    rows = (tmp_path / "phase_noise.csv").read_text().splitlines()
    assert rows[1] == "frequency_hz,ring,ring_bias,r1,r3,pump,receiver,total"
    assert len(rows) == 2 + len(noise.frequency_grid(per_decade=noise.CSV_POINTS_PER_DECADE))


def test_pump_white_follows_duty_and_flicker_its_square(tmp_path):
    loop = nominal()
    white = [noise.combine(loop, quiet(pump_white=1e-22, duty=duty), tmp_path).parts["pump"]
             for duty in (0.01, 0.02)]
    assert white[1] / white[0] == pytest.approx(math.sqrt(2), rel=1e-6)
    flicker = [noise.combine(loop, quiet(pump_flicker=1e-20, duty=duty), tmp_path).parts["pump"]
               for duty in (0.01, 0.02)]
    assert flicker[1] / flicker[0] == pytest.approx(2, rel=1e-6)


def test_receiver_jitter_falls_with_its_gain(tmp_path):
    loop = nominal()
    spectrum = dict(receiver_f=np.array([1e3, 1e10]), receiver_spectrum=np.array([1e-15, 1e-15]))
    low = noise.combine(loop, quiet(receiver_gain=10.0, **spectrum), tmp_path)
    high = noise.combine(loop, quiet(receiver_gain=20.0, **spectrum), tmp_path)
    assert low.parts["receiver"] / high.parts["receiver"] == pytest.approx(2, rel=1e-6)
    # white noise to 10 GHz over a 0.4 V sine at 50 MHz, times a gain of 10 at the output
    sampled = math.sqrt(1e-15 * 1e10) / (10 * 2 * math.pi * 50e6 * 0.4) * 1e12
    assert low.notes["receiver_jitter_ps"] == pytest.approx(sampled, rel=1e-3)


def test_gate_shares_weight_each_device():
    # a device ahead of both gates reads the same at each, one on the vbp leg reads at vbp alone
    at_vbn = {"upstream": 4e-12}
    at_vbp = {"upstream": 4e-12, "vbp_leg": 1e-12}
    assert noise.gate_referred(at_vbn, at_vbp, (0.3, 0.7)) == pytest.approx(4e-12 + 0.49e-12)
    assert noise.gate_referred(at_vbn, at_vbp, (0.7, 0.3)) == pytest.approx(4e-12 + 0.09e-12)
    assert noise.gate_referred({"vbn_leg": 1e-12}, {}, (0.3, 0.7)) == pytest.approx(0.09e-12)


def ring(gain_n, gain_p, vbn, vbp):
    return (800e6 + gain_n * (vbn - 1.0) + gain_p * (vbp - 0.9), vbn, vbp)


@pytest.mark.parametrize("upstream", ["vbn", "vbp"])
def test_gate_shares_from_two_pulls(upstream):
    # the ring gains 200 MHz/V from vbn and -1.4 GHz/V from vbp, and a vtune step moves
    # vbn up 5 mV and vbp down 10 mV, so vbp carries 14/15 of it
    gain_n, gain_p = 200e6, -1.4e9
    base = ring(gain_n, gain_p, 1.0, 0.9)
    tuned = ring(gain_n, gain_p, 1.005, 0.89)
    # a pull on the upstream gate drags the other one along at 0.8 of its move
    if upstream == "vbn":
        pulls = [ring(gain_n, gain_p, 0.996, 0.9032), ring(gain_n, gain_p, 1.0, 0.906)]
    else:
        pulls = [ring(gain_n, gain_p, 0.996, 0.9), ring(gain_n, gain_p, 0.9952, 0.906)]
    share_n, share_p = noise.gate_shares(base, tuned, pulls)
    assert share_n == pytest.approx(1 / 15, rel=1e-6)
    assert share_p == pytest.approx(14 / 15, rel=1e-6)


def test_gate_shares_fail_on_pulls_that_cannot_be_told_apart():
    base = ring(200e6, -1.4e9, 1.0, 0.9)
    tuned = ring(200e6, -1.4e9, 1.005, 0.89)
    alike = [ring(200e6, -1.4e9, 0.996, 0.904), ring(200e6, -1.4e9, 0.992, 0.908)]
    with pytest.raises(noise.NoiseError):
        noise.gate_shares(base, tuned, alike)
    # a vtune step that moves the ring the wrong way gives no shares
    backwards = ring(200e6, -1.4e9, 0.995, 0.91)
    pulls = [ring(200e6, -1.4e9, 0.996, 0.9), ring(200e6, -1.4e9, 1.0, 0.906)]
    with pytest.raises(noise.NoiseError):
        noise.gate_shares(base, backwards, pulls)


def test_resistor_noise_is_summed_with_the_transistors():
    totals = noise.parse_totals((CASES / "noise_summary_resistor.txt").read_text())
    white, flicker = noise.densities(totals, 100.0, "inoise")
    assert set(white) == {"m.xn.msky130_fd_pr__nfet_01v8", "r.xr1.rbody"}
    assert white["r.xr1.rbody"] == pytest.approx(1.5e-6 ** 2 / 100)
    assert flicker["r.xr1.rbody"] == 0.0
    assert flicker["m.xn.msky130_fd_pr__nfet_01v8"] == pytest.approx(1.6e-6 ** 2 / 100)


def test_stage_follows_the_cell_ports():
    line = noise.stage_instance(CASES / "ring_stage_ports.spice")
    # the breaker's arm goes high as on stage 1, and a port the deck does not know floats alone
    assert line == "xstage inp inn outp outn vbp vbn vdd 0 vdd extra_probe vdd 0 ring_stage"
    with pytest.raises(noise.NoiseError):
        noise.stage_instance(CASES / "ring_stage_no_outn.spice")
    with pytest.raises(noise.NoiseError):
        noise.stage_instance(CASES / "noise_summary.txt")
