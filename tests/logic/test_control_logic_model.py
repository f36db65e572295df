import re
import shutil
import subprocess

import pytest

from test_logic_bench import ROOT, bench

REFERENCE_NS = 20.0


def values(text):
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        found[name] = float(value)
    return found


def test_wrapper_starts_and_locks(tmp_path):
    bench.compile_cosim(tmp_path)
    shutil.copy(ROOT / "model" / "control_logic.spice", tmp_path)
    shutil.copy(ROOT / "tests" / "logic" / "control_logic_check.sp", tmp_path)
    result = subprocess.run(["ngspice", "-b", "control_logic_check.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    (tmp_path / "ngspice.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0
    read = values(result.stdout)

    # enable written at 1 us crosses the write synchroniser, then bias 64 and preset 128 cycles
    assert 1.04 < read["bias_on"] < 1.14
    assert read["ring_on"] - read["bias_on"] == pytest.approx(192 * REFERENCE_NS / 1000, abs=0.002)
    assert read["ring_on"] + 4 * 128 * REFERENCE_NS / 1000 < read["lock_at"] < 29.0
    assert read["code_end"] == pytest.approx(16)
    assert read["ratio_end"] == pytest.approx(16)
    assert read["band_end"] == pytest.approx(8)
    assert read["ctrl_end"] == pytest.approx(1)
    assert read["mode_end"] == pytest.approx(0)
    assert read["cal_fail_end"] == pytest.approx(0)
    assert read["ref_lost_end"] == pytest.approx(0)
    assert read["locked_end"] == pytest.approx(1.8)
