import math
from pathlib import Path

import numpy as np
import pytest

from traclk import spur
from traclk.waveform import WaveformError

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9


def uneven_grid(stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) / steps.sum() * stop))


def clock(time, delay=0.0, vdd=1.8, edge=100e-12):
    phase = np.mod(time - 10e-9 - delay, PERIOD)
    return np.clip(phase / edge, 0, 1) * vdd * (phase < PERIOD / 2) + \
        np.clip(1 - (phase - PERIOD / 2) / edge, 0, 1) * vdd * (phase >= PERIOD / 2)


def pulses(time, width, height, delay=0.0):
    """Rectangular pulses of `height` amperes for `width` seconds after each clock edge."""
    phase = np.mod(time - 10e-9 - delay, PERIOD)
    return np.where(phase < width, height, 0.0)


def lock_file(path, up_width, dn_width, feedback_delay=0.0, ripple=0.0, drift=0.0, vrep_offset=0.0):
    edges = 10e-9 + np.arange(8) * PERIOD
    corners = np.concatenate([edges, edges + up_width, edges + dn_width])
    time = np.unique(np.concatenate([np.linspace(0, 165e-9, 40001), corners, corners - 1e-16]))
    current = pulses(time, up_width, 20e-6) - pulses(time, dn_width, 20e-6)
    vctrl = 0.9 + drift * time
    vtune = vctrl + ripple * np.sin(2 * math.pi * time / PERIOD + 0.4)
    columns = {
        "time": time, "i(vcharge)": current, "v(vctrl)": vctrl, "v(vrep)": vctrl + vrep_offset,
        "v(vtune)": vtune, "v(ref)": clock(time), "v(fb)": clock(time, feedback_delay),
    }
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def test_integral_of_known_pulse():
    time = np.array([0.0, 1e-9, 1e-9 + 1e-15, 2e-9 - 1e-15, 2e-9, 3e-9])
    current = np.array([0.0, 0.0, 10e-6, 10e-6, 0.0, 0.0])
    assert spur.integral(time, current, 0, 3e-9) == pytest.approx(10e-15, rel=1e-5)
    assert spur.integral(time, current, 0.5e-9, 1.5e-9) == pytest.approx(5e-15, rel=1e-5)
    with pytest.raises(ValueError):
        spur.integral(time, current, 0, 4e-9)


def test_tone_amplitude_of_known_sine():
    time = uneven_grid(200e-9, 20000)
    value = 0.9 + 2e-3 * np.sin(2 * math.pi * 50e6 * time + 1.1) + 0.5e-3 * np.cos(2 * math.pi * 100e6 * time)
    assert spur.tone_amplitude(time, value, 50e6, 40e-9, 6) == pytest.approx(2e-3, rel=2e-3)
    half = 0.9 + 1e-3 * np.sin(2 * math.pi * 50e6 * time)
    assert spur.tone_amplitude(time, half, 50e6, 40e-9, 6) == pytest.approx(1e-3, rel=2e-3)


def test_tone_amplitude_removes_drift():
    time = uneven_grid(200e-9, 20000)
    drift = 0.9 + 20e-3 * time / 200e-9
    assert spur.tone_amplitude(time, drift, 50e6, 40e-9, 6) < 1e-7
    tone = 1e-3 * np.sin(2 * math.pi * 50e6 * time + 0.3)
    assert spur.tone_amplitude(time, drift + tone, 50e6, 40e-9, 6) == pytest.approx(1e-3, rel=2e-3)


def test_tone_window_outside_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(ValueError):
        spur.tone_amplitude(time, np.zeros_like(time), 50e6, 40e-9, 6)


def test_spur_of_known_ripple():
    # 376 MHz/V and 1 mV at 50 MHz: beta = 7.52e-3, sideband beta / 2
    assert spur.spur_dbc(376e6, 1e-3, 50e6) == pytest.approx(20 * math.log10(3.76e-3), abs=1e-9)
    assert spur.spur_dbc(376e6, 1e-3, 50e6) == pytest.approx(-48.497, abs=1e-3)
    assert spur.spur_dbc(376e6, 2e-3, 50e6) - spur.spur_dbc(376e6, 1e-3, 50e6) == pytest.approx(6.0206, abs=1e-4)
    for bad in ((0, 1e-3, 50e6), (376e6, 0, 50e6), (-376e6, 1e-3, 50e6)):
        with pytest.raises(ValueError):
            spur.spur_dbc(*bad)


def test_implied_error_sign():
    # net down charge must be cancelled by a late feedback
    assert spur.implied_error(-1e-15, 20e-6) == pytest.approx(50e-12)
    assert spur.implied_error(2e-15, 20e-6) == pytest.approx(-100e-12)
    with pytest.raises(ValueError):
        spur.implied_error(1e-15, 0)


def test_pump_gain():
    assert spur.pump_gain(-0.4e-15, 9.6e-15, 0.5e-9) == pytest.approx(20e-6)
    with pytest.raises(ValueError):
        spur.pump_gain(9.6e-15, -0.4e-15, 0.5e-9)
    with pytest.raises(ValueError):
        spur.pump_gain(-0.4e-15, 9.6e-15, -0.5e-9)


def test_lock_run_of_known_pulses(tmp_path):
    # dn 25 ps longer than up at 20 uA: -0.5 fC a cycle
    run = spur.lock_run(lock_file(tmp_path / "dn.txt", 200e-12, 225e-12, ripple=1.5e-3, drift=2e3,
                                  vrep_offset=-3e-3))
    assert run.charge == pytest.approx(-0.5e-15, rel=1e-3)
    assert len(run.charges) == 4
    assert run.ripple == pytest.approx(1.5e-3, rel=5e-3)
    assert run.vrep_error == pytest.approx(-3e-3, rel=1e-6)
    assert run.skew == pytest.approx(0, abs=1e-15)
    assert run.frequency == pytest.approx(50e6, rel=1e-6)
    assert spur.implied_error(run.charge, 20e-6) == pytest.approx(25e-12, rel=1e-3)

    up = spur.lock_run(lock_file(tmp_path / "up.txt", 240e-12, 200e-12, feedback_delay=40e-12))
    assert up.charge == pytest.approx(0.8e-15, rel=1e-3)
    assert up.skew == pytest.approx(40e-12, rel=1e-3)


def test_lock_run_missing_or_garbled(tmp_path):
    with pytest.raises(WaveformError):
        spur.lock_run(tmp_path / "absent.txt")
    with pytest.raises(WaveformError):
        spur.lock_run(CASES / "pump_lock_garbled.txt")
    with pytest.raises(WaveformError):
        spur.lock_run(CASES / "pump_lock_no_ripple_column.txt")
    short = lock_file(tmp_path / "short.txt", 200e-12, 200e-12)
    lines = short.read_text().splitlines()
    short.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ValueError):
        spur.lock_run(short)


def test_read_figures():
    assert spur.read_figures(CASES / "pump_ring.txt") == {"kvco_hz_per_v": pytest.approx(3.12125e8)}
    with pytest.raises(ValueError):
        spur.read_figures(CASES / "pump_ring_garbled.txt")
    with pytest.raises(ValueError):
        spur.read_figures(CASES / "absent.txt")


def test_post_script_figures(tmp_path):
    import os
    import subprocess
    import sys

    # dn 25 ps longer than up at every point; 0.5 fC a cycle at 20 uA reads +25 ps
    for name in ("low", "mid", "high"):
        lock_file(tmp_path / f"lock_{name}.txt", 200e-12, 225e-12, ripple=1e-3)
    lock_file(tmp_path / "lock_late.txt", 400e-12, 225e-12, feedback_delay=200e-12)
    (tmp_path / "ring.txt").write_text("kvco_hz_per_v = 3.76E+08\n")
    root = Path(__file__).resolve().parents[1]
    result = subprocess.run([sys.executable, str(root / "benches/pump_post.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["pump_ua"]) == pytest.approx(20, rel=1e-3)
    assert float(figures["error_ps_0p875"]) == pytest.approx(25, rel=5e-3)
    assert float(figures["phase_error_ps"]) == pytest.approx(25, rel=5e-3)
    assert float(figures["spur_dbc"]) == pytest.approx(-48.497, abs=0.05)

    (tmp_path / "ring.txt").write_text("kvco_hz_per_v = nan\n")
    result = subprocess.run([sys.executable, str(root / "benches/pump_post.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "phase_error_ps" not in result.stdout


def test_post_script_sample_without_ring(tmp_path):
    import os
    import subprocess
    import sys

    # a mismatch sample has no ring run: the error is read, the spur left out
    for name in ("low", "mid", "high"):
        lock_file(tmp_path / f"lock_{name}.txt", 200e-12, 200e-12)
    lock_file(tmp_path / "lock_mid.txt", 200e-12, 225e-12)
    lock_file(tmp_path / "lock_late.txt", 400e-12, 225e-12, feedback_delay=200e-12)
    root = Path(__file__).resolve().parents[1]
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_SEED"}
    result = subprocess.run([sys.executable, str(root / "benches/pump_post.py")], capture_output=True, text=True,
                            env={**environment, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_SEED": "7"})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["phase_error_ps"]) == pytest.approx(25, rel=5e-3)
    assert float(figures["error_ps_0p55"]) == pytest.approx(0, abs=0.1)
    assert "spur_dbc" not in figures and "kvco_mhz_per_v" not in figures

    # the nominal run needs the ring's gain
    result = subprocess.run([sys.executable, str(root / "benches/pump_post.py")], capture_output=True, text=True,
                            env={**environment, "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_SEED": ""})
    assert result.returncode != 0
    assert "phase_error_ps" not in result.stdout


def test_settled_charges():
    spur.check_settled([-0.52e-15, -0.53e-15, -0.52e-15, -0.525e-15])
    spur.check_settled([4.21e-15, 4.37e-15, 4.43e-15, 4.45e-15, 4.45e-15])
    spur.check_settled([0.094e-15, 0.119e-15, 0.220e-15, 0.109e-15])
    with pytest.raises(ValueError):
        spur.check_settled([-24.1e-15, -9.9e-15, -3.7e-15, -1.4e-15, -0.6e-15])
    with pytest.raises(ValueError):
        spur.check_settled([-0.2e-15, -0.6e-15, -0.7e-15, -0.75e-15])
    with pytest.raises(ValueError):
        spur.check_settled([-0.6e-15, -1.4e-15, -3.7e-15, -9.9e-15, -24.1e-15])
    with pytest.raises(ValueError):
        spur.check_settled([0.1e-15])
