#!/usr/bin/env python3
"""Common-mode jitter bench of the receiver: ISF from common-mode kicks, the transient jitter
of a 1 MHz tone, the ISF's prediction of it, and a random jitter estimate from .noise."""

import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from traclk import kit, ngspice, receiver_isf  # noqa: E402
from traclk.receiver_isf import ReceiverIsfError  # noqa: E402
from traclk.waveform import check_log, SimulationError  # noqa: E402

PERIOD = 20e-9
COMMON_MODE = 0.9
PEAK = 0.2
STEP = 30e-12

# kicks: 120 ps boxes over the decision window, two boxes over the rest of the period
KICK = 10e-3
RAMP = STEP
FINE_START = -0.84e-9
FINE_STOP = 1.32e-9
FINE_WIDTH = 120e-12
COARSE = 2

TONE_HZ = 1e6
TONE_RMS = 8e-3
TONE_EDGES = round(PERIOD ** -1 / TONE_HZ)

NOISE_OFFSETS = (-5e-3, 0.0, 5e-3)
NOISE_BAND = (1e4, 1e10)

REFERENCE_CYCLES = (2, 3)
FIRST_KICK = 4
MEMORY_LIMIT = 0.02e-12
SETTLE_LIMIT = 0.01e-12
TIMEOUT = 900


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def circuit(vdd, kicks, tone_start):
    pwl = "\n".join(f"+ {time:.6e}, {value:.6e}," for time, value in kicks).rstrip(",")
    return f"""* board source, 400 mV peak differential at 0.9 V, with the kicks and the tone in its common mode
vcm cm0 0 {COMMON_MODE}
* a behavioural source sets no breakpoints, so kicked cycles keep the time steps of the others
bkick cm1 cm0 v = pwl(time,
{pwl})
vtone cm cm1 sin(0 {receiver_isf.tone_peak(TONE_RMS):.6e} {TONE_HZ:.6e} {tone_start:.6e})
vsrcp srcp cm dc 0 ac 1 sin(0 {PEAK} {1 / PERIOD:.6e})
vsrcn srcn cm dc 0 sin(0 {-PEAK} {1 / PERIOD:.6e})
rsrcp srcp inp 50
rsrcn srcn inn 50

* pad and wire
cpadp inp 0 1p
cpadn inn 0 1p

vdd vdd 0 {vdd}
vload vddload 0 {vdd}

xdut inp inn out vdd 0 receiver

* loads: pfd reference input, comparator clock, logic clock root and the route
cwire_out out 0 50f
xpfd out fb up upb dn dnb vddload 0 pfd
vfb fb_src 0 pulse(0 {vdd} 0.7n 100p 100p 9.9n 20n)
xfb1 fb_src fb_mid vddload 0 crc_inv
xfb2 fb_mid fb vddload 0 crc_inv
xcomparator vrep out vddload lo hi vmid vddload 0 window_comparator
vrepsrc vrep_src 0 {0.875 * vdd / 1.8:.6f}
rrep vrep_src vrep 1k
xlogic out 0 0 vddload vddload logic_clock sky130_fd_sc_hd__clkbuf_1

.subckt crc_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
"""


def deck(path, title, header, netlist, body, control, solver):
    # a loose trtol holds every step at the fixed step; at ff, -40 C the truncation check cut
    # steps in some cycles and not in others, which moved the edges by up to 0.07 ps
    path.write_text("\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        body,
        f".options method=trap trtol=50 {solver}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        *control,
        ".endc",
        ".end",
        "",
    ]))
    return path


def simulate(path):
    log = path.with_suffix(".log")
    with log.open("w") as handle:
        try:
            returncode, seconds = ngspice.run(path, handle, timeout=TIMEOUT)
        except FileNotFoundError:
            raise BenchError("ngspice is not installed") from None
    text = log.read_text(errors="replace")
    if returncode != 0:
        raise BenchError(f"{path.name}: ngspice exited with {returncode}, see {log}")
    try:
        check_log(text, path.name)
    except SimulationError as error:
        raise BenchError(str(error)) from None
    return seconds


def standard_cells():
    library = kit.cell_library()
    if not library.is_file():
        raise BenchError(f"{library} is missing")
    return f".include {library}"


def schedule():
    """One kick a cycle, raised then lowered for each box, a recovery cycle, then one period
    of the tone."""
    spans = receiver_isf.tiles(PERIOD, FINE_START, FINE_STOP, FINE_WIDTH, COARSE, STEP)
    kick_cycles = list(range(FIRST_KICK, FIRST_KICK + 2 * len(spans)))
    recovery = kick_cycles[-1] + 1
    tone_cycles = list(range(recovery + 1, recovery + 1 + TONE_EDGES))
    return spans, kick_cycles, recovery, tone_cycles, (recovery + 0.25) * PERIOD


def main():
    work = Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))

    spans, kick_cycles, recovery, tone_cycles, tone_start = schedule()
    stop = (tone_cycles[-1] + 0.5) * PERIOD
    kicks = receiver_isf.kick_points([cycle * PERIOD for cycle in kick_cycles], [span for span in spans for _ in "+-"],
                                     [KICK, -KICK] * len(spans), RAMP)
    # the behavioural pwl extrapolates its last segment, so it ends on a flat one
    kicks.append((stop + PERIOD, 0.0))

    body = "\n".join([standard_cells(), circuit(vdd, kicks, tone_start)])
    waves = work / "crc_tran.txt"
    waves.unlink(missing_ok=True)
    # a fixed step, so that every cycle has the same time points and settled cycles repeat to 1 fs
    control = [
        "save out xdut.amp",
        f"tran {STEP:.4g} {stop:.6e} 0 {STEP:.4g}",
        f"wrdata {waves} v(out) v(xdut.amp)",
    ]
    cpu = simulate(deck(work / "crc_tran.sp", "receiver common-mode kicks and tone", header, netlist,
                        body, control, "klu"))

    spectra = []
    control = []
    for index, offset in enumerate(NOISE_OFFSETS):
        spectrum = work / f"crc_noise_{index}.txt"
        spectrum.unlink(missing_ok=True)
        spectra.append(spectrum)
        control += [
            f"alter vsrcp dc = {offset / 2:.6e}",
            f"alter vsrcn dc = {-offset / 2:.6e}",
            f"noise v(xdut.amp) vsrcp dec 20 {NOISE_BAND[0]:.4g} {NOISE_BAND[1]:.4g}",
            "setplot noise1",
            f"wrdata {spectrum} inoise_spectrum",
            "destroy all",
        ]
    # klu breaks .noise
    cpu += simulate(deck(work / "crc_noise.sp", "receiver input noise at the crossing", header, netlist,
                         body, control, "sparse"))
    measure(work, vdd, spans, kick_cycles, recovery, tone_cycles, tone_start, waves, spectra, cpu)


def measure(work, vdd, spans, kick_cycles, recovery, tone_cycles, tone_start, waves, spectra, cpu):

    # edges against the reference cycles
    data = receiver_isf.read_columns(waves, ["v(out)", "v(xdut.amp)"])
    time, out = data["time"], data["v(out)"]
    reference = receiver_isf.cycle_edges(time, out, vdd / 2, PERIOD, 0.0, REFERENCE_CYCLES)
    offsets = reference - np.array(REFERENCE_CYCLES) * PERIOD
    if np.ptp(offsets) > SETTLE_LIMIT:
        raise BenchError(f"reference cycles differ by {np.ptp(offsets) * 1e12:.4f} ps; the start has not settled")
    delay = offsets.mean()

    kicked = receiver_isf.cycle_edges(time, out, vdd / 2, PERIOD, 0.0, kick_cycles)
    errors = kicked - np.array(kick_cycles) * PERIOD - delay
    memory = receiver_isf.cycle_edges(time, out, vdd / 2, PERIOD, 0.0, [recovery])[0] - recovery * PERIOD - delay
    if abs(memory) > MEMORY_LIMIT:
        raise BenchError(f"the cycle after the last kick is {memory * 1e12:.4f} ps off; kicks do not settle in a cycle")
    values = receiver_isf.isf(errors[0::2], errors[1::2], spans, KICK)

    # tone: transient against the ISF's prediction
    edges = receiver_isf.cycle_edges(time, out, vdd / 2, PERIOD, 0.0, tone_cycles)
    dj = receiver_isf.rms_jitter(edges, PERIOD)
    amplitude = receiver_isf.tone_peak(TONE_RMS)

    def tone(t):
        return np.where(t > tone_start, amplitude * np.sin(2 * math.pi * TONE_HZ * (t - tone_start)), 0.0)

    predicted = receiver_isf.predicted_errors(values, spans, tone, np.array(tone_cycles) * PERIOD)
    predicted_dj = receiver_isf.rms_of(predicted)
    measured = edges - np.array(tone_cycles) * PERIOD
    residual = receiver_isf.rms_of((measured - measured.mean()) - (predicted - predicted.mean()))

    # random jitter estimate: input noise over the ISF window, over the source slew
    densities = []
    for spectrum in spectra:
        columns = receiver_isf.read_columns(spectrum, ["inoise_spectrum"], scale="frequency")
        frequency = columns["frequency"]
        densities.append(columns["inoise_spectrum"] ** 2)
    lengths = {len(density) for density in densities}
    if len(lengths) != 1:
        raise BenchError("the noise spectra have different frequency grids")
    slew = receiver_isf.crossing_slew(PEAK, PERIOD)
    rj = receiver_isf.random_jitter(frequency, np.mean(densities, axis=0), values, spans, slew)

    peak = np.max(np.abs(values))
    inside = [span for span, value in zip(spans, values) if abs(value) > 0.05 * peak]
    window = max(span.offset + span.width for span in inside) - min(span.offset for span in inside)

    with open(work / "isf.csv", "w") as table:
        table.write(f"# receiver ISF, common-mode kicks of {KICK * 1e3:g} mV at the source, "
                    f"corner {os.environ.get('SIGNOFF_CORNER', '?')} at {os.environ.get('SIGNOFF_TEMP', '?')} C, "
                    f"output edge {delay * 1e12:.1f} ps after the input crossing, schematic\n")
        table.write("offset_ps,width_ps,phase_deg,isf_per_v,raised_ps,lowered_ps\n")
        for span, value, raised, lowered in zip(spans, values, errors[0::2], errors[1::2]):
            table.write(f"{span.offset * 1e12:.1f},{span.width * 1e12:.1f},{360 * span.centre / PERIOD:.3f},"
                        f"{value:.6g},{raised * 1e12:.6g},{lowered * 1e12:.6g}\n")
    with open(work / "tone.csv", "w") as table:
        table.write("cycle,transient_ps,predicted_ps\n")
        for cycle, value, guess in zip(tone_cycles, measured - measured.mean(), predicted - predicted.mean()):
            table.write(f"{cycle},{value * 1e12:.6g},{guess * 1e12:.6g}\n")

    print(f"ISF from {len(spans)} common-mode kicks of {KICK * 1e3:g} mV, "
          f"{len(spans) - COARSE} of {FINE_WIDTH * 1e12:.0f} ps over the decision window")
    print(f"random jitter is an estimate: input-referred .noise at the crossing and {NOISE_OFFSETS[-1] * 1e3:g} mV "
          "either side, averaged over the ISF window, over the source slew")
    figures = [
        ("dj_ps", dj * 1e12),
        ("isf_dj_ps", predicted_dj * 1e12),
        ("isf_error_pct", receiver_isf.error_pct(predicted_dj, dj)),
        ("isf_residual_ps", residual * 1e12),
        ("isf_integral_ps_per_mv", receiver_isf.integral(values, spans) * 1e9),
        ("isf_peak_per_v", peak),
        ("isf_window_ps", window * 1e12),
        ("isf_memory_ps", abs(memory) * 1e12),
        ("delay_ps", delay * 1e12),
        ("rj_est_ps", rj * 1e12),
        ("cpu_s", cpu),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ReceiverIsfError) as error:
        print(f"crc: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"bench_cpu_s = {ngspice.process_cpu():.0f}")
