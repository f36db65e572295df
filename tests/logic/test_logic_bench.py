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


def test_case_lines_counted():
    counts = bench.parse_cases(case("cases_one_failed.txt"))
    assert counts == {"cases": 3, "failures": 1}
    counts = bench.parse_cases(case("cases_all_passed.txt"))
    assert counts == {"cases": 2, "failures": 0}


@pytest.mark.parametrize("name", ["cases_garbled.txt", "cases_repeated.txt", "cases_missing.txt",
                                  "cases_no_reason.txt"])
def test_unreadable_case_lines_fail(name):
    with pytest.raises(bench.BenchError):
        bench.parse_cases(case(name))


def test_case_reports_its_first_failures_and_errors():
    found = bench.Case("lock_n12_ss", "search and lock")
    assert found.line() == "case lock_n12_ss: passed"
    assert found.expect(True, "never shown")
    assert not found.expect(False, "locked never set")
    found.expect(False, "band 7")
    assert found.line() == "case lock_n12_ss: failed (locked never set; band 7)"
    broken = bench.Case("dead_ring", "")
    broken.error = "ngspice failed"
    assert broken.line() == "case dead_ring: failed (could not run: ngspice failed)"
    assert bench.parse_cases("\n".join([found.line(), broken.line()])) == {"cases": 2, "failures": 2}


def test_detuned_ring_and_state_fields():
    fit = bench.load_fit("ss")
    faster = bench.detuned(fit["ring"], 0.05)
    for band, vtune in ((0, 0.6), (15, 1.1)):
        assert bench.fitting.ring_frequency(faster, band, vtune, 105.0) == pytest.approx(
            1.05 * bench.fitting.ring_frequency(fit["ring"], band, vtune, 105.0), rel=1e-12)
    assert bench.state_fields(6 | 2 << 3 | 3 << 5) == {"state": 6, "cause": 2, "restarts": 3}
    assert bench.state_fields(4 | 1 << 5) == {"state": 4, "cause": 0, "restarts": 1}
    # a quarter period before a rising edge, in the low half of the reference
    assert bench.quiet_time(1200) == pytest.approx(24.0e-6)


def test_run_ends_after_its_event():
    assert bench.stop_lines(1.8, 52e-6, None, 0.0) == ["tran 1e-09 5.2e-05 0 1e-09"]
    lines = bench.stop_lines(1.71, 52e-6, "lock", bench.LOCK_HOLD)
    assert lines[0] == "stop when v(locked) > 0.855"
    assert lines[1] == "tran 1e-09 5.2e-05 0 1e-09"
    assert "let finish = reached + 1.026e-05" in lines
    assert lines.index("delete all") < lines.index("stop when time > $&finish") < lines.index("resume")
    # a loss counts only after the given time, and runs twelve windows on
    lines = bench.stop_lines(1.71, 72e-6, ("loss", 24e-6), bench.LOSS_HOLD)
    assert lines[0] == "stop when time > 2.4e-05 when v(locked) < 0.855"
    assert "let finish = reached + 3.074e-05" in lines


@pytest.mark.parametrize("until, hold", [("unlock", 1e-6), (("loss",), 1e-6), ("lock", 0.0), ("lock", -1e-6)])
def test_run_end_garbled_fails(until, hold):
    with pytest.raises(bench.BenchError):
        bench.stop_lines(1.8, 52e-6, until, hold)
