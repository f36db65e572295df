import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"

DIVIDER_ORDER = [16, 17, 19, 18, 22, 23, 21, 20, 28, 29, 31, 30, 26, 27, 25, 24, 8, 9, 11, 10, 14, 15, 13, 12]


def control(bench):
    text = (ROOT / f"benches/blocks/{bench}.sp").read_text()
    start = text.index(".control")
    end = text.index(".endc", start)
    return text[start:end + len(".endc")]


def run_deck(tmp_path, bench, netlist, parameters=None):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the block decks' measurements"
    for name, value in (parameters or {}).items():
        netlist, count = re.subn(rf"^(\.param .*\b{name}=)\S+", rf"\g<1>{value}", netlist, count=1, flags=re.M)
        assert count == 1, name
    lines = [f"{bench} measurements on a stand-in", netlist, control(bench), ".end", ""]
    deck = tmp_path / f"{bench}.sp"
    deck.write_text("\n".join(lines))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    assert figures, result.stdout + result.stderr
    return figures


def case(name):
    return (CASES / name).read_text()


# divider

def divider_edges():
    fields = dict(line.split(maxsplit=1) for line in case("divider_deck_edges.txt").splitlines()
                  if line and not line.startswith("#"))
    return float(fields["first"]), [int(period) for period in fields["periods"].split()]


def divider_stand_in(first, periods, level="{vdd}", slip=0):
    """fb edges of the 800 MHz sweep at the deck's clock period. The three periods after the
    idle start follow the ratio set by the deck's bits, so the fixed-ratio runs see their own
    ratio, and slip adds one clock to it at odd ratios, as a missed swallow would."""
    edges = [f"{first}"]
    for index, period in enumerate(periods):
        if index < 3:
            edges.append(f"{edges[-1]}+r")
        else:
            edges.append(f"{edges[-1]}+{period}")
    points = ["0 0"]
    for edge in edges:
        time = f"({edge})*tclk"
        points.append(f"{{{time}-25p}} 0 {{{time}+25p}} {level} {{{time}+2*tclk-25p}} {level} {{{time}+2*tclk+25p}} 0")
    return "\n".join([
        ".param vdd=1.8 tclk=1.25n walk=1",
        ".param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0",
        f".param r={{16*bit4+8*bit3+4*bit2+2*bit1+bit0+{slip}*bit0}}",
        "vsup vdd 0 {vdd}",
        "vdiv vdd_div 0 {vdd}",
        "rdiv vdd_div 0 10k",
        "vfb fb 0 pwl(" + "\n+ ".join(points) + ")",
    ])


def test_divider_counts_every_ratio(tmp_path):
    first, periods = divider_edges()
    figures = run_deck(tmp_path, "divider", divider_stand_in(first, periods))
    assert figures["wrong_ratios"] == 0
    for ratio in DIVIDER_ORDER:
        assert figures[f"ratio_{ratio}"] == pytest.approx(ratio, abs=0.01)
    for ratio in (16, 15, 13):
        assert figures[f"ratio_{ratio}_fast"] == pytest.approx(ratio, abs=0.01)
    assert figures["ratio_16_slow"] == pytest.approx(16, abs=0.01)
    assert figures["fb_width_ps"] == pytest.approx(2500, abs=5)
    assert figures["divider_power_uw"] == pytest.approx(324, rel=0.01)


def test_divider_counts_a_missed_swallow_at_the_fast_end(tmp_path):
    first, periods = divider_edges()
    figures = run_deck(tmp_path, "divider", divider_stand_in(first, periods, slip=1))
    assert figures["ratio_16_fast"] == pytest.approx(16, abs=0.01)
    assert figures["ratio_15_fast"] == pytest.approx(16, abs=0.01)
    # 14 clocks put the third edge past the run, which reads as missing
    assert figures["ratio_13_fast"] == -1
    assert figures["wrong_ratios"] == 2


@pytest.mark.parametrize("ratio, measured", [(13, 14), (31, 30), (8, 9)])
def test_divider_flags_one_wrong_period(tmp_path, ratio, measured):
    first, periods = divider_edges()
    position = 3 + DIVIDER_ORDER.index(ratio) - 1
    periods[position] = measured
    figures = run_deck(tmp_path, "divider", divider_stand_in(first, periods))
    assert figures[f"ratio_{ratio}"] == pytest.approx(measured, abs=0.01)
    assert figures["wrong_ratios"] == 1


def test_divider_missing_edges_count_as_wrong(tmp_path):
    first, periods = divider_edges()
    figures = run_deck(tmp_path, "divider", divider_stand_in(first, periods[:-4]))
    for ratio in (14, 15, 13, 12):
        assert figures[f"ratio_{ratio}"] == -1
    assert figures["wrong_ratios"] == 4


def test_divider_without_fb_fails_everywhere(tmp_path):
    first, periods = divider_edges()
    figures = run_deck(tmp_path, "divider", divider_stand_in(first, periods, level="0"))
    assert figures["wrong_ratios"] == len(DIVIDER_ORDER) + 4
    assert figures["divider_power_uw"] == -1


# pfd

def test_pfd_aligned_and_offset_pulses(tmp_path):
    figures = run_deck(tmp_path, "pfd", case("pfd_deck_outputs.spice"))
    assert figures["reset_min_ps"] == pytest.approx(190, abs=1)
    assert figures["reset_max_ps"] == pytest.approx(190, abs=1)
    assert figures["net_late_ps"] == pytest.approx(100, abs=1)
    assert figures["net_early_ps"] == pytest.approx(-100, abs=1)
    assert figures["gain_ok"] == 1
    assert figures["pfd_power_uw"] == pytest.approx(324, rel=0.01)


@pytest.mark.parametrize("skew, shortest, longest", [("20p", 190, 210), ("-20p", 170, 190)])
def test_pfd_reset_window_takes_both_outputs(tmp_path, skew, shortest, longest):
    figures = run_deck(tmp_path, "pfd", case("pfd_deck_outputs.spice"), {"skew": skew})
    assert figures["reset_min_ps"] == pytest.approx(shortest, abs=1)
    assert figures["reset_max_ps"] == pytest.approx(longest, abs=1)
    assert figures["skew_ps"] == pytest.approx(20, abs=1)
    assert figures["gain_ok"] == 0


@pytest.mark.parametrize("gain, passes", [(1.08, 1), (1.12, 0), (2, 0), (0.5, 0)])
def test_pfd_gain_window(tmp_path, gain, passes):
    figures = run_deck(tmp_path, "pfd", case("pfd_deck_outputs.spice"), {"gain": gain})
    assert figures["net_late_ps"] == pytest.approx(100 * gain, abs=1)
    assert figures["net_early_ps"] == pytest.approx(-100 * gain, abs=1)
    assert figures["gain_ok"] == passes


def test_pfd_without_pulses_fails(tmp_path):
    figures = run_deck(tmp_path, "pfd", case("pfd_deck_outputs.spice"), {"level": 0})
    assert figures["reset_min_ps"] == -1
    assert figures["reset_max_ps"] == -1
    assert figures["gain_ok"] == 0


# bias

@pytest.mark.parametrize("pump_settle, ring_settle, start", [
    ("450n", "550n", 480.0),     # ring last: 550 + 30 - 100 ns
    ("650n", "550n", 566.67),    # pump last: 650 + 16.67 - 100 ns
])
def test_bias_start_is_the_later_output(tmp_path, pump_settle, ring_settle, start):
    figures = run_deck(tmp_path, "bias", case("bias_deck_currents.spice"),
                       {"pump_settle": pump_settle, "ring_settle": ring_settle})
    assert figures["start_ns"] == pytest.approx(start, abs=1)
    assert figures["ibias_pump_ua"] == pytest.approx(10, rel=0.001)
    assert figures["ibias_ring_ua"] == pytest.approx(20, rel=0.001)
    assert figures["bias_power_uw"] == pytest.approx(90, rel=0.01)


def test_bias_start_sees_a_late_kick(tmp_path):
    # a 3 % kick from 800 to 850 ns is the last excursion
    figures = run_deck(tmp_path, "bias", case("bias_deck_currents.spice"),
                       {"kick": 1, "kick_start": "800n", "kick_end": "850n"})
    assert figures["start_ns"] == pytest.approx(751, abs=1)
    assert figures["pump_start_ns"] == pytest.approx(751, abs=1)


def test_bias_current_off_at_the_preset_fails(tmp_path):
    figures = run_deck(tmp_path, "bias", case("bias_deck_currents.spice"),
                       {"kick": 1, "kick_start": "1.2u", "kick_end": "1.5u"})
    assert figures["start_ns"] == -1


def test_bias_that_never_starts_fails(tmp_path):
    figures = run_deck(tmp_path, "bias", case("bias_deck_currents.spice"), {"full": 0})
    assert figures["start_ns"] == -1


@pytest.mark.parametrize("floor_settle, settled", [
    ("1u", 960.0),      # 4 mV below at 1000 + 60 ns, less the 100 ns of en
    ("1.5u", 1460.0),
])
def test_floor_gate_settling_time(tmp_path, floor_settle, settled):
    figures = run_deck(tmp_path, "bias", case("bias_deck_currents.spice"), {"floor_settle": floor_settle})
    assert figures["floor_ns"] == pytest.approx(settled, abs=1)
    assert figures["floor_gate_v"] == pytest.approx(1.17, abs=0.0005)
    assert figures["floor_offset_mv"] == pytest.approx(0, abs=0.05)


def test_floor_gate_offset_is_read_against_the_bias_line(tmp_path):
    # 3 mV high settles when the gate passes 1.166 V on its way up, and is printed as offset
    figures = run_deck(tmp_path, "bias", case("bias_deck_currents.spice"), {"offset": "3m"})
    assert figures["floor_ns"] == pytest.approx(900 + 100 * 6 / 13, abs=1)
    assert figures["floor_offset_mv"] == pytest.approx(3, abs=0.05)


@pytest.mark.parametrize("offset", ["5m", "-5m"])
def test_floor_gate_outside_the_tolerance_fails(tmp_path, offset):
    figures = run_deck(tmp_path, "bias", case("bias_deck_currents.spice"), {"offset": offset})
    assert figures["floor_ns"] == -1


def test_floor_gate_that_leaves_the_tolerance_fails(tmp_path):
    figures = run_deck(tmp_path, "bias", case("bias_deck_currents.spice"), {"jump": "6m", "jump_time": "3u"})
    assert figures["floor_ns"] == -1


def test_floor_gate_missing_fails(tmp_path):
    netlist = "\n".join(line for line in case("bias_deck_currents.spice").splitlines()
                        if not line.startswith("xring"))
    figures = run_deck(tmp_path, "bias", netlist)
    assert figures["floor_ns"] == -1


# receiver

@pytest.mark.parametrize("high, duty", [("10.1n", 51.0), ("8.9n", 45.0)])
def test_receiver_duty_cycle(tmp_path, high, duty):
    figures = run_deck(tmp_path, "receiver", case("receiver_deck_output.spice"), {"high": high})
    assert figures["duty_pct"] == pytest.approx(duty, abs=0.05)
    assert figures["delay_ps"] == pytest.approx(550, abs=2)
    assert figures["power_uw"] == pytest.approx(540, rel=0.01)


def test_receiver_without_output_fails(tmp_path):
    figures = run_deck(tmp_path, "receiver", case("receiver_deck_output.spice"), {"level": 0})
    assert figures["duty_pct"] == -1


# window comparator

@pytest.mark.parametrize("offsets, worst", [
    ({}, 0.5),                                      # only the half-step correction is left
    ({"narrow_lo": "3m"}, 2.5),
    ({"narrow_hi": "3m"}, 2.5),
    ({"drift_lo": "-2m"}, 2.5),
    ({"drift_hi": "3m"}, 2.5),
    ({"narrow_lo": "3m", "drift_hi": "1m"}, 2.5),
    ({"narrow_lo": "1m", "drift_hi": "3m"}, 2.5),
])
def test_comparator_threshold_error_is_the_worst_tap(tmp_path, offsets, worst):
    figures = run_deck(tmp_path, "window_comparator", case("window_comparator_deck_outputs.spice"), offsets)
    assert figures["threshold_error_mv"] == pytest.approx(worst, abs=0.2)
    assert figures["stray_readings"] == 0
    assert figures["narrow_lo_v"] == pytest.approx(0.795, abs=0.004)
    assert figures["drift_hi_v"] == pytest.approx(1.20, abs=0.004)
    assert figures["comparator_power_uw"] == pytest.approx(162, rel=0.01)


def test_comparator_stray_reading_fails(tmp_path):
    figures = run_deck(tmp_path, "window_comparator", case("window_comparator_deck_outputs.spice"), {"glitch": 1})
    assert figures["stray_readings"] > 0
    assert figures["threshold_error_mv"] == 999


def test_comparator_missing_edge_fails(tmp_path):
    figures = run_deck(tmp_path, "window_comparator", case("window_comparator_deck_outputs.spice"),
                       {"narrow_lo": 2})
    assert figures["threshold_error_mv"] == 999


# ring start

@pytest.mark.parametrize("late, early, worst", [
    ("30n", "20n", 48.035),     # state a with en high from power-up: 30 + 9 x 2 ns + 35 ps
    ("20n", "30n", 48.035),     # state b the slower one
    ("12n", "10n", 30.035),     # every tenth edge inside the deck's first, short run
])
def test_ring_start_takes_the_slowest_start(tmp_path, late, early, worst):
    figures = run_deck(tmp_path, "ring_start", case("ring_start_deck_r0.spice"), {"late": late, "early": early})
    assert figures["start_ok"] == 1
    assert figures["start_ns"] == pytest.approx(worst, abs=0.03)
    assert figures["start_a_high_ns"] == pytest.approx(float(late[:-1]) + 18.035, abs=0.03)
    assert figures["start_b_pulse_ns"] == pytest.approx(float(early[:-1]) + 18.035 - 5.05, abs=0.03)


def test_ring_start_nine_edges_in_the_window_fails(tmp_path):
    # the tenth edge comes at 30 + 9 x 8 ns, past the 100 ns window
    figures = run_deck(tmp_path, "ring_start", case("ring_start_deck_r0.spice"), {"period": "8n"})
    assert figures["start_ok"] == 0
    assert figures["start_ns"] == 1000


def test_ring_start_hung_at_mid_supply_fails(tmp_path):
    # a swing from 0 to 0.5 vdd never rises past 70 % of the supply
    figures = run_deck(tmp_path, "ring_start", case("ring_start_deck_r0.spice"), {"swing": 0.5})
    assert figures["start_ok"] == 0
    assert figures["start_ns"] == 1000


def test_ring_start_without_r0_fails(tmp_path):
    netlist = "\n".join(line for line in case("ring_start_deck_r0.spice").splitlines()
                        if not line.startswith("vr0") and not line.startswith(".save"))
    figures = run_deck(tmp_path, "ring_start", netlist)
    assert figures["start_ok"] == 0


@pytest.mark.parametrize("peak0, peak1", [(0.3, 0.2), (0.2, 0.3)])
def test_ring_trigger_peak_takes_the_higher_stage(tmp_path, peak0, peak1):
    figures = run_deck(tmp_path, "ring_start", case("ring_start_deck_r0.spice"), {"peak0": peak0, "peak1": peak1})
    assert figures["trigger_peak_v"] == pytest.approx(0.3, abs=0.002)
    assert figures["trigger_peak_low_end_v"] == pytest.approx(0.165, abs=0.002)


def test_ring_trigger_without_a_running_ring_fails(tmp_path):
    figures = run_deck(tmp_path, "ring_start", case("ring_start_deck_r0.spice"), {"swing": 0.5})
    assert figures["trigger_peak_v"] == 10
    assert figures["trigger_peak_low_end_v"] == 10


def test_ring_trigger_without_the_trigger_nodes_fails(tmp_path):
    netlist = "\n".join(line for line in case("ring_start_deck_r0.spice").splitlines()
                        if not line.startswith("xring") and not line.startswith(".save"))
    figures = run_deck(tmp_path, "ring_start", netlist + "\n.save v(vdd) v(en) v(r0)")
    assert figures["trigger_peak_v"] == 10

