"""Block simulations at one corner, through signoff's header and cell netlist, and the loop
model's fit from them."""

import resource

import numpy as np

from traclk import fit as fitting
from traclk import kit
from traclk import measure
from traclk import model_loop
from traclk import spur
from traclk.waveform import read_wrdata

TEMPERATURES = (-40.0, 27.0, 105.0)
SWEEP_BANDS = (0, 8, 15)
CYCLES = 5
SKIP = 2
STEPS_PER_CYCLE = 50
# at -40 C a step above about 28 ps stalls Newton in the stage latches (ten iterations a step and a
# fifth of the steps rejected), so cold ring runs are held to 25 ps, which takes half their CPU
COLD_STEP = 25e-12
RUN_LIMIT = 3
PUMP_CODES = (12, 16)
GAIN_LATE = 0.2e-9
GAIN_SETTLE = 2
GAIN_CYCLES = 4


class BlockFitError(RuntimeError):
    pass


def levels(prefix, value, width, vdd):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {vdd if value >> bit & 1 else 0}" for bit in reversed(range(width))]


def simulate(env, name, circuit, control, inverter=True):
    """One ngspice process on the corner's models and cells; returns its output."""
    deck = env["folder"] / f"{name}.sp"
    deck.write_text("\n".join([
        f"traclk model fit: {name}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        *([kit.inverter(BlockFitError)] if inverter else []),
        *circuit,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        *control,
        # quit before batch mode measures the emptied plot once more, which it reports as an error
        "quit",
        ".endc",
        ".end",
        "",
    ]))
    try:
        output, _ = model_loop.run(deck, timeout=900)
    except model_loop.ModelError as error:
        raise BlockFitError(str(error)) from None
    return output


# ring

def ring_circuit(vdd):
    lines = [
        f"vdd vdd 0 {vdd}",
        f"vtune vtune 0 {0.875 * vdd / 1.8}",
        *[f"vband{bit} band{bit} 0 0" for bit in (3, 2, 1, 0)],
        "xbias vdd ibias_pump ibias_ring vdd 0 bias",
        "xpumpload ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xring vtune band3 band2 band1 band0 ibias_ring vdd r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring_vco",
        "xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 phase_buffers",
        # divider input on ck0
        "xdivin ck0 0 0 vdd vdd divin sky130_fd_sc_hd__inv_1",
        # one edge in flight, so the ring starts at once from the operating point
        f".ic v(r0)={vdd} v(r5)=0 v(r2)={vdd} v(r7)=0 v(r4)=0 v(r1)={vdd} v(r6)=0 v(r3)={vdd}",
    ]
    for phase in range(8):
        lines += [f"cload{phase} ck{phase} 0 50f",
                  f"xload{phase} ck{phase} 0 0 vdd vdd mux{phase} sky130_fd_sc_hd__inv_1"]
    return lines


def ring_step(guess, temperature):
    """Largest time step of a ring run at frequency `guess`."""
    step = 1 / (guess * STEPS_PER_CYCLE)
    return min(step, COLD_STEP) if temperature < 0 else step


def ring_runs(env, name, points):
    """Frequency at ck0 for each (band, vtune, temp, guess_hz) point, all in one ngspice process.
    Each run stops at the edge that completes its count, and its stop time only bounds a ring
    slower than its guess."""
    vdd = env["vdd"]
    edges = SKIP + CYCLES + 1
    control, files = [], []
    for index, (band, vtune, temp, guess) in enumerate(points):
        control += [f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0}" for bit in (3, 2, 1, 0)]
        step = ring_step(guess, temp)
        stop = RUN_LIMIT * edges / guess
        wave = env["folder"] / f"{name}_{index}.txt"
        wave.unlink(missing_ok=True)
        files.append(wave)
        control += [f"alter vtune dc = {vtune:.5g}", f"option temp = {temp:g}",
                    f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata {wave} v(ck0)", "destroy all"]
    circuit = [*ring_circuit(vdd), f".meas tran last_edge when v(ck0)={vdd / 2:g} rise={edges}",
               ".options autostop klu"]
    simulate(env, name, circuit, control)
    measured = {}
    for point, wave in zip(points, files):
        data = read_wrdata(wave)
        try:
            count = len(measure.crossings(data["time"], data["v(ck0)"], vdd / 2))
            if count < edges:
                raise ValueError(f"{count} rising edges in {data['time'][-1] * 1e9:.1f} ns, {edges} needed")
            measured[point[:3]] = measure.frequency(data["time"], data["v(ck0)"], vdd / 2, skip=SKIP)
        except ValueError as error:
            raise BlockFitError(f"band {point[0]} at {point[1]:.3f} V and {point[2]:g} C: {error}") from None
        wave.unlink()
    return measured


def ring_points(env):
    """Every band at vcenter and the corner's temperature, then bands 0, 8 and 15 and the bands
    nearest 600 and 800 MHz swept over the control range, and band 8 and those nearest 600 and
    800 MHz run at -40, 27 and 105 C."""
    vdd = env["vdd"]
    scale = fitting.scale(vdd)
    centre = round(fitting.VCENTER * scale, 4)
    temp = env["temp"]
    if temp not in TEMPERATURES:
        raise BlockFitError(f"corner temperature {temp:g} C is not one of the fit's {TEMPERATURES}")
    measured = ring_runs(env, "ring_ends", [(0, centre, temp, 300e6), (15, centre, temp, 800e6)])
    slowest, fastest = measured[(0, centre, temp)], measured[(15, centre, temp)]

    # the period grows about linearly with the band's capacitance
    def guess(band):
        return 0.9 / (1 / fastest + (15 - band) / 15 * (1 / slowest - 1 / fastest))

    measured.update(ring_runs(env, "ring_bands", [(band, centre, temp, guess(band)) for band in range(1, 15)]))
    at_centre = {band: measured[(band, centre, temp)] for band in range(16)}
    nearest = {min(at_centre, key=lambda band: abs(at_centre[band] - ratio * fitting.REFERENCE_HZ))
               for ratio in (12, 16)}
    swept = sorted(set(SWEEP_BANDS) | nearest)
    heated = {8} | nearest
    if len(heated) < 3:
        heated.add(max((0, 15), key=lambda end: min(abs(end - band) for band in heated)))

    # runs sized from the band's own frequency and about half of it per volt, a little long
    sweep = [round(value * scale, 4) for value in (fitting.VLOW, 0.6625, 1.0875, fitting.VHIGH)]
    others = [value for value in TEMPERATURES if value != temp]
    points = [(band, vtune, temp) for band in swept for vtune in sweep]
    points += [(band, vtune, other) for band in sorted(heated) for other in others
               for vtune in (sweep[0], centre, sweep[-1])]
    guesses = [(band, vtune, other, 0.95 * at_centre[band] * (1 + 0.5 * (vtune - centre)))
               for band, vtune, other in points]
    measured.update(ring_runs(env, "ring_sweep", guesses))
    return [(band, vtune, temp, hz) for (band, vtune, temp), hz in measured.items()]


# pump, pfd and filter

def pump_bias_lines(env, code):
    vdd = env["vdd"]
    return [
        f"vdd vdd 0 {vdd}",
        f"ven en 0 {vdd}",
        "vpreset preset 0 0",
        f"vmid vmid 0 {fitting.VCENTER * fitting.scale(vdd)}",
        *levels("code", code, 5, vdd),
        "xbias en ibias_pump ibias_ring vdd 0 bias",
        "rring ibias_ring 0 10k",
    ]


def pump_currents(env):
    """Up and down currents into vctrl held at mid, each switch on alone, for two codes."""
    vdd = env["vdd"]
    vmid = fitting.VCENTER * fitting.scale(vdd)
    circuit = pump_bias_lines(env, PUMP_CODES[-1]) + [
        f"vup up 0 {vdd}", "vupb upb 0 0", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        "xpump up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias_pump vctrl vrep vdd 0 charge_pump",
        f"vhold vctrl 0 {vmid}",
        ".options klu",
    ]
    control, runs = [], []
    for code in PUMP_CODES:
        for direction in ("up", "down"):
            on = direction == "up"
            control += [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(5)]
            control += [f"alter vup dc = {vdd if on else 0}", f"alter vupb dc = {0 if on else vdd}",
                        f"alter vdn dc = {0 if on else vdd}", f"alter vdnb dc = {vdd if on else 0}"]
            wave = env["folder"] / f"pump_{direction}_{code}.txt"
            wave.unlink(missing_ok=True)
            runs.append((code, direction, wave))
            control += ["tran 5n 1.5u 0 5n", f"wrdata {wave} i(vhold)", "destroy all"]
    simulate(env, "pump", circuit, control, inverter=False)
    currents = {}
    for code, direction, wave in runs:
        data = read_wrdata(wave)
        late = data["time"] > 1.0e-6
        current = float(np.mean(data["i(vhold)"][late]))
        # the source takes the up current in at its positive node
        currents[(code, direction)] = current if direction == "up" else -current
        if not currents[(code, direction)] > 0:
            raise BlockFitError(f"pump {direction} current at code {code} is {current * 1e6:.3f} uA, wrong sign")
    unit_up = np.mean([currents[(code, "up")] / code for code in PUMP_CODES])
    unit_down = np.mean([currents[(code, "down")] / code for code in PUMP_CODES])
    return float(unit_up), float(unit_down), currents


def pump_gain(env):
    """Pump current through the PFD at the top code, as the pump bench measures it: the
    change in charge per reference cycle into the filter for a feedback edge GAIN_LATE late,
    vctrl at mid and the ring held off as the filter's load."""
    vdd = env["vdd"]
    vmid = fitting.VCENTER * fitting.scale(vdd)
    circuit = [
        f"vdd vdd 0 {vdd}",
        ".param late = 0",
        f"vref ref_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)",
        f"vfb fb_src 0 pulse(0 {vdd} {{10n + late}} 100p 100p 9.9n 20n)",
        "rref ref_src ref_in 1k",
        "rfb fb_src fb_in 1k",
        # two inverters a side, as on the pump bench
        ".subckt gain_driver a y vdd vss",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ".ends gain_driver",
        "xref1 ref_in ref_mid vdd 0 gain_driver",
        "xref2 ref_mid ref vdd 0 gain_driver",
        "xfb1 fb_in fb_mid vdd 0 gain_driver",
        "xfb2 fb_mid fb vdd 0 gain_driver",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        *levels("code", PUMP_CODES[-1], 5, vdd),
        "vpreset preset 0 0",
        f"vmid vmid 0 {vmid}",
        "xbias vdd ibias_pump ibias_ring vdd 0 bias",
        "xpump up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias_pump pumpout vrep vdd 0 charge_pump",
        "vcharge pumpout vctrl 0",
        "xfilter vctrl vtune 0 loop_filter",
        f".ic v(vctrl)={vmid} v(xfilter.zero)={vmid} v(vtune)={vmid}",
        f".ic v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}",
        "ven en 0 0",
        *[f"vband{bit} band{bit} 0 0" for bit in (3, 2, 1, 0)],
        # the stopped ring's input is the filter's load, and its buffers load nothing here
        "xring vtune band3 band2 band1 band0 ibias_ring en r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring_vco",
        # the net charge is a tenth of each pulse's charge, so the default reltol leaves it
        # wrong by up to 0.8 fC
        ".option reltol=1e-4",
        ".options klu",
    ]
    waves = {name: env["folder"] / f"pump_gain_{name}.txt" for name in ("aligned", "late")}
    control = []
    for name, late in (("aligned", 0.0), ("late", GAIN_LATE)):
        waves[name].unlink(missing_ok=True)
        control += [f"alterparam late = {late:g}", "reset", "tran 5p 130n 0 100p",
                    f"wrdata {waves[name]} {' '.join(spur.LOCK_COLUMNS)}"]
    simulate(env, "pump_gain", circuit, control, inverter=False)
    try:
        runs = {name: spur.lock_run(wave, GAIN_SETTLE, GAIN_CYCLES) for name, wave in waves.items()}
        for run in runs.values():
            spur.check_settled(run.charges)
        gain = spur.pump_gain(runs["aligned"].charge, runs["late"].charge, runs["late"].skew - runs["aligned"].skew)
    except (ValueError, OSError) as error:
        raise BlockFitError(f"pump gain: {error}") from None
    return float(gain)


def pump_units(dc_up, dc_down, gain, code=PUMP_CODES[-1]):
    """Unit currents of the model's pump, scaled so that their mean at `code` is the gain
    through the PFD, with the dc ratio of up to down kept."""
    if not (dc_up > 0 and dc_down > 0 and gain > 0 and code > 0):
        raise BlockFitError(f"pump units need positive currents and gain, not {dc_up}, {dc_down} and {gain} A")
    scaling = gain / (code * (dc_up + dc_down) / 2)
    return float(dc_up * scaling), float(dc_down * scaling)


def pfd_reset(env):
    """Width of the pfd's up pulse at simultaneous ref and fb edges, with the pump as its load."""
    vdd = env["vdd"]
    circuit = pump_bias_lines(env, PUMP_CODES[-1]) + [
        f"vrefsource refsource 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)",
        f"vfbsource fbsource 0 pulse(0 {vdd} 5n 50p 50p 9.95n 20n)",
        "rref refsource ref 100",
        "rfb fbsource fb 100",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xpump up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias_pump vctrl vrep vdd 0 charge_pump",
        f"vhold vctrl 0 {fitting.VCENTER * fitting.scale(vdd)}",
        ".options klu",
    ]
    wave = env["folder"] / "pfd.txt"
    wave.unlink(missing_ok=True)
    # the second pair of edges, at 25 ns, is measured
    simulate(env, "pfd", circuit, ["tran 5p 30n 0 5p", f"wrdata {wave} v(up) v(dn)"], inverter=False)
    data = read_wrdata(wave)
    try:
        widths = [fitting.pulse_width(data["time"], data[node], vdd / 2, after=20e-9) for node in ("v(up)", "v(dn)")]
    except fitting.FitError as error:
        raise BlockFitError(f"pfd: {error}") from None
    return float(np.mean(widths))


def filter_values(env):
    """R and C of the filter with the pump on vctrl and the ring's input on vtune, from ac runs."""
    vdd = env["vdd"]
    vmid = fitting.VCENTER * fitting.scale(vdd)
    circuit = pump_bias_lines(env, PUMP_CODES[-1]) + [
        "vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}",
        "xpump up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias_pump vctrl vrep vdd 0 charge_pump",
        "xfilter vctrl vtune 0 loop_filter",
        # ring stopped, so its input sits at a fixed bias
        "vstop stop 0 0",
        f"vband3 band3 0 {vdd}", "vband2 band2 0 0", "vband1 band1 0 0", "vband0 band0 0 0",
        "xring vtune band3 band2 band1 band0 ibias_ring stop r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring_vco",
        f"vset set 0 {vmid}",
        "rset set vctrl 1g",
        "iprobevctrl 0 vctrl dc 0 ac 0",
        "iprobezero 0 xfilter.zero dc 0 ac 0",
        "iprobevtune 0 vtune dc 0 ac 0",
    ]
    nodes = ("vctrl", "zero", "vtune")
    waves = [env["folder"] / f"filter_{node}.txt" for node in nodes]
    vectors = "v(vctrl) v(xfilter.zero) v(vtune)"
    control = []
    for node, wave in zip(nodes, waves):
        wave.unlink(missing_ok=True)
        control += [f"alter iprobe{other} acmag={int(other == node)}" for other in nodes]
        control += ["ac dec 10 10k 300meg", f"wrdata {wave} {vectors}"]
    simulate(env, "filter", circuit, control, inverter=False)
    runs = []
    for wave in waves:
        try:
            data = np.loadtxt(wave, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise BlockFitError(f"filter: cannot read {wave}: {error}") from None
        if data.shape[1] != 7:
            raise BlockFitError(f"{wave}: expected frequency and three complex voltages, got {data.shape[1]} columns")
        runs.append(data)
    frequency = runs[0][:, 0]
    if not all(np.array_equal(frequency, data[:, 0]) for data in runs):
        raise BlockFitError("filter: the ac runs have different frequencies")
    voltages = [tuple(data[:, column] + 1j * data[:, column + 1] for column in (1, 3, 5)) for data in runs]
    try:
        return fitting.fit_filter(frequency, *voltages)
    except fitting.FitError as error:
        raise BlockFitError(f"filter: {error}") from None


def cpu_seconds():
    own, children = (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def block_fit(env):
    """The model's fit from the cells at one corner. `env` holds header and netlist (signoff's
    $SIGNOFF_HEADER and $SIGNOFF_NETLIST), folder (the run folder), vdd, temp and corner.
    Returns the fit, the pump currents by (code, direction) and the CPU seconds taken."""
    started = cpu_seconds()
    vdd = env["vdd"]
    points = ring_points(env)
    dc_up, dc_down, currents = pump_currents(env)
    gain = pump_gain(env)
    unit_up, unit_down = pump_units(dc_up, dc_down, gain)
    reset = pfd_reset(env)
    filter_fit = filter_values(env)
    try:
        ring = fitting.fit_ring(points, vdd)
    except fitting.FitError as error:
        raise BlockFitError(f"ring fit: {error}") from None
    fit = {
        "corner": env["corner"], "vdd": vdd, "temp": env["temp"],
        "ring": ring,
        "loop": {"unit_up": unit_up, "unit_down": unit_down, "reset_delay": reset,
                 **{key: filter_fit[key] for key in ("r1", "c1", "c2", "r3", "c3")}},
        "pump": {"gain": gain, "code": PUMP_CODES[-1], "dc_unit_up": dc_up, "dc_unit_down": dc_down},
        "filter_fit_error_pct": filter_fit["fit_error_pct"],
        "points": [list(point) for point in sorted(points)],
    }
    try:
        fitting.check_fit(fit)
    except fitting.FitError as error:
        raise BlockFitError(str(error)) from None
    return fit, currents, cpu_seconds() - started
