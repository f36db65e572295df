import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "logic"


def load_bench():
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()


def case(name):
    return (CASES / name).read_text()


def test_reset_count_read():
    assert bench.parse_reset_test(case("reset_clean.txt")) == 0
    assert bench.parse_reset_test(case("reset_two_unknown.txt")) == 2


@pytest.mark.parametrize("name", ["reset_missing.txt", "reset_garbled.txt", "reset_repeated.txt"])
def test_unreadable_reset_count_fails(name):
    with pytest.raises(bench.BenchError):
        bench.parse_reset_test(case(name))


def test_testbench_counts_read():
    counts = bench.parse_testbench(case("testbench_one_failure.txt"))
    assert counts == {"failures": 1, "cases": 2, "checks": 9}


def test_testbench_time_out_fails():
    with pytest.raises(bench.BenchError):
        bench.parse_testbench(case("testbench_timeout.txt"))


def test_synthesis_counts_read():
    netlist = bench.parse_synthesis(case("statistics.json"))
    assert netlist["cells"] == 7
    assert netlist["area_um2"] == pytest.approx(85.082)


@pytest.mark.parametrize("name", [
    "statistics_unmapped.json",
    "statistics_latch.json",
    "statistics_miscounted.json",
    "statistics_truncated.json",
    "statistics_other_top.json",
])
def test_bad_synthesis_fails(name):
    with pytest.raises(bench.BenchError):
        bench.parse_synthesis(case(name))


def test_synthesis_script_guards():
    script = bench.synthesis_script(Path("kit.lib"))
    assert "select -assert-none t:$dlatch t:$adlatch t:$dlatchsr" in script
    assert "select -assert-none t:$*" in script
    assert script.count("check -assert") == 2
    assert bench.COSIM_TOP not in script
