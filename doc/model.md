# Loop model

The model is an ngspice loop in the phase domain of the divided output. The ring, its phase buffers and the divider are one Verilog-A module, `model/ring_divider.va`, compiled by OpenVAF into the run folder and loaded with `pre_osdi`. The PFD, the comparators' latches and all logic edges are XSPICE digital, and the pump and filter are behavioural elements with values fitted to the cells. Every parameter is fitted by `benches/model.py` from block simulations that it runs itself at the corner, never from a stored file.

## Oscillator and divider

The module integrates the excess phase of the divided output over the nominal 50 MHz reference,

    d phase / dt = en f / N - 50 MHz,

and drives `fb` with vdd (0.5 + 0.5 tanh(100 sin(2 pi theta))), where theta = 50 MHz t + phase0 + phase. The state is zero at the operating point and stays small over a 100 us run. The ring frequency is

    f = fband(band) P(vtune) W(vtune, temp) (1 + detune)

where `fband` holds the 16 band frequencies at vcenter (0.875 V scaled with vdd/1.8) and 27 C. P is a quartic in vtune - vcenter, fitted from 0.45 to 1.30 V (scaled) and continued along its end slope outside that range, with a soft floor at 0.2. W = 1 + a1 dT + a2 dT^2 with dT = temp - 27, where a1 and a2 are each quadratic in vtune - vcenter. Every coefficient of P and W is itself a quadratic in u = ln(fband/fscale), with fscale the frequency of band 8, so the shape follows the band. Logic inputs are read with a logistic step at vdd/2, so a band code between two values blends the neighbouring frequencies.

| Port | Direction | Function |
|---|---|---|
| `vtune` | in | Ring control voltage |
| `band3` .. `band0` | in | Band code, 15 fastest |
| `ratio4` .. `ratio0` | in | Division ratio N |
| `en` | in | Low stops the ring, so `fb` holds its level |
| `temp` | in | Temperature in C, as a voltage |
| `detune` | in | Fractional frequency offset, 0 in normal use |
| `fb` | out | Divided clock, 0 to vdd |

The module bounds the time step as the next rising edge of `fb` approaches, to 1 ps at the edge, because the adc_bridge behind `fb` reads an edge only at a time point. `model/reference_clock.va` gives the reference the same edge shape and step control (see `doc/notes/model-reference-edges.md`). The `.model` cards `ring_divider_fit` and `reference_fit` are written from the fit by `traclk/model_loop.py`.

## Loop

`model/loop_model.spice` holds the rest of the loop. Its top level, `model_loop`, has the control ports of `traclk` so that the logic's d_cosim wrapper can drive it.

| Subcircuit | Content |
|---|---|
| `model_pfd` | Two d_dff and a reset d_and whose delay is the transistor PFD's reset pulse, measured at the corner |
| `model_pump` | Code x unit current, the units scaled to the gain through the PFD with the dc ratio of up to down kept, rolling off 40 mV outside the control range. Preset to vmid through 10 kohm, and the replica node at vctrl, or at vmid during preset |
| `model_filter` | R1, C1, C2, R3 and C3 as fitted, parasitics included |
| `model_comparator` | vrep against 0.795 and 0.955 V in mode 1, 0.55 and 1.20 V in mode 0 (scaled), latched on the rising reference edge. `lo` is high below the lower tap and `hi` above the upper |
| `model_loop` | The above and the ring, ports `ref bias_en ring_en preset mode band3..band0 code4..code0 ratio4..ratio0 temp detune fb lo hi vctrl vtune vdd vss` |

The model runs use trapezoidal integration with a 1 ns largest step, and a global `.param vdd`. Every XSPICE delay is set explicitly, since the defaults are 1 ns.

## Fit

`traclk/block_fit.py` runs these decks through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, each in one ngspice process on one thread.

| Deck | Circuit | Result |
|---|---|---|
| `ring_ends`, `ring_bands` | Ring, buffers and bias, 50 fF and a kit inverter on every phase, a kit inverter on ck0 as the divider input | Every band at vcenter at the corner's temperature |
| `ring_sweep` | The same | Bands 0, 8, 15 and the bands nearest 600 and 800 MHz at four more vtunes, and band 8 and the bands nearest 600 and 800 MHz at 0.45 V, vcenter and 1.30 V (scaled) at the two other temperatures of -40, 27 and 105 C |
| `pump` | Bias and pump, vctrl held at vmid | Up and down currents at codes 12 and 16, each switch on alone |
| `pump_gain` | PFD driven through two inverters a side from 100 ps edges, pump at code 16 into the filter at vmid, the stopped ring as its load, as on the pump bench | Change in charge per reference cycle for a feedback edge 0.2 ns late, over four cycles after two, by `traclk.spur` |
| `pfd` | PFD through 100 ohm from 50 ps edges, loaded by the pump | Up and down pulse width at simultaneous edges |
| `filter` | Filter with the pump on vctrl and the stopped ring on vtune | Three ac runs, 1 A into vctrl, into the C1 node and into vtune |

Frequencies are taken at ck0 over five cycles after two, at 50 steps a cycle. The temperature is set with `option temp` between runs. Each band swept in vtune gets its own polynomial, each band run at the other temperatures its own temperature term, and every coefficient is then fitted against u, so bands 0 and 15 take their temperature term from that fit. KCL at the driven node gives R1 and C1 from the second ac run and R3 and C3 from the third, and then C2 from the first, over 300 kHz to 30 MHz. The pump's replica buffer makes the admittance at vctrl depart from a capacitor above about 1 MHz, where its capacitance first rises and then falls, with a loss term. The single C2 of the model therefore keeps the filter impedance within 1 % up to 2 MHz, but leaves up to about 12 % at 30 MHz (`filter_fit_error_pct`). The pump's gain through the PFD is below its dc current, because part of each pulse's extra charge goes to the replica node. The model's unit currents are therefore scaled so that code 16 gives the measured gain (`pump_gain_ua`), and the dc units are kept in the fit's `pump` section and printed as `dc_unit_up_ua` and `dc_unit_down_ua`. The fit is written to `fit.json` in the run folder, and `--fit-out` writes a copy elsewhere, with the command that made it. `traclk.fit.check_fit` fails a fit whose temperature term is missing or zero.

## Bandwidth and margin

`loop_ac.sp` holds, for each N from 12 to 16 with code = N, the linearised loop in reference cycles: pump current N x the mean unit current, the fitted filter, the oscillator gain over s and 1/N, and the half-period sampling delay as a matched ideal line in this deck alone. The band is the one the logic's search reaches at the corner's temperature, and the gain is the fitted slope at the model's lock voltage in it. Each N has an open copy, for the unity-gain frequency and phase margin, and a closed copy, for the -3 dB frequency of the closed-loop phase transfer. The bench repeats the arithmetic in NumPy (`traclk.fit.loop_figures`) and fails when the two differ by more than 1 % or 0.5 deg.

## Step response

`traclk.model_loop.step_response(fit, folder, band, ratio=16, vctrl=None, zero=None, vtune=None, offset=1e-9, cycles=20, code=None, temperature=None, name="step")` runs the model loop from the given filter node voltages (vctrl, the C1 node and vtune) with its first feedback edge `offset` seconds after its first reference edge. It returns a NumPy array of the first `cycles` phase errors, feedback minus reference rising edge in seconds, element 0 being the starting pair. vctrl defaults to the model's lock voltage for band and ratio, zero and vtune to vctrl, code to ratio and temperature to the fit's. `fit` is the dictionary that `traclk.block_fit.block_fit(env)` returns from the cells at the corner, the same that the model bench writes to `fit.json`. The bench prints the model's response to a 1 ns late start at N = 16.

## Temperature ramp

`ramp_held` is 1 only if the loop, calibrated and locked by the control logic at one temperature end and ramped to the other over 100 us, keeps `locked` set with no band change and keeps vctrl inside the pump's compliance range of 0.45 to 1.30 V (scaled with vdd/1.8) from the start of the ramp. The ramp runs at N = 12 and at N = 16, both ways, with the RTL in the loop by d_cosim (`traclk.model_loop.ramp`). The pump and filter keep their corner values over the ramp, so only the ring's temperature term acts. The bench prints the worst vctrl margin and the fitted drift beside `ramp_held`. The runs and their figures are in `control_logic.md`, section Temperature ramp.

## Figures

| Figure | Meaning |
|---|---|
| `bw_min_mhz`, `bw_max_mhz` | Least and greatest -3 dB bandwidth over N = 12 to 16 |
| `pm_min_deg` | Least phase margin over N = 12 to 16 |
| `ramp_held` | 1 when all four ramps hold |
| `ramp_margin_v` | Least distance of vctrl from the control range over the four ramps |
| `drift_pct`, `drift_low_pct`, `drift_high_pct` | Fitted drift from -40 to 105 C at band 8, at vcenter, 0.45 V and 1.30 V (scaled) |
| `nN_band`, `nN_vtune_v`, `nN_kvco_mhz_per_v`, `nN_ugf_mhz`, `nN_bw_mhz`, `nN_pm_deg` | Linearised loop at each N |
| `ring_fit_error_pct`, `filter_fit_error_pct` | Largest error of the ring fit over its points, and of the filter impedance over 300 kHz to 30 MHz |
| `step_first_error_ps`, `step_error_10_ps`, `step_last_error_ps` | Model step response at N = 16 from a 1 ns late start |
| `loop_product` | Mean unit current x R1 x fractional gain at band 8 and vcenter |
| `jitter_ps` | Jitter estimate at 800 MHz from 10 kHz to 25 MHz at the fitted loop, from `.noise` and the ring's impulse sensitivity (`traclk.noise.budget`, method in `notes/noise-budget.md`), with one `jitter_estimate_SOURCE_ps` a source |


