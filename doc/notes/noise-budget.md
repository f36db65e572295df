# noise: jitter estimate at 800 MHz

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the jitter of traclk is an estimate. `traclk/noise.py` takes the noise sources from `.noise` at bias points, the ring's sensitivity from charge kicks in a noiseless transient, and shapes each source by the linear loop. The jitter of a noiseless run is never given as random jitter. Every figure below is from the schematics with estimated wire loads.

## Method

The ring runs with its buffers and bias, every phase loaded by 50 fF and one `sky130_fd_sc_hd__inv_1`, and `ck0` also by the divider's input. Its band and vtune are either given by the caller or searched: the band nearest 800 MHz at mid vtune, as calibration finds it, and then the vtune at which that band runs within 0.1 % of 800 MHz.

The impulse sensitivity function (ISF) of r5 comes from one transient with 24 kicks of 3 fC (about 1 % of q_max), each 2 7/24 cycles after the last, so the kicks step once through every 24th of the cycle and the first four are spread over it. The same deck runs without the kicks, and the phase shift of each kick is the change of the kicked run's lead over that reference between the cycle before the kick and the cycles from 1.5 periods after it. A third run repeats the first four kicks at twice the charge, and the budget fails when their shifts differ from twice the single ones by more than 10 %. The time step is held at 12.5 ps, T/100 at 800 MHz. q_max is the node's capacitance from `.ac` at the kick phases times the node's swing, and serves only to report the ISF, since the phase noise takes the shift over the charge directly.

The current noise into r5 comes from one `ring_stage`, with r0, r4, r5 and r1 held at their voltages at each kick phase and the starving gates held at their mean voltage by noiseless sources. Narrow-band `.noise` summaries at 10 kHz, 1 MHz and 100 MHz give each device's flicker (`1overf`) and white parts. By the formulas of A General Theory of Phase Noise in Electrical Oscillators (Hajimiri and Lee, IEEE Journal of Solid-State Circuits, 1998) the white part is weighted by the mean of the squared sensitivity, and each device's flicker by the square of the mean of the sensitivity times its noise amplitude, so the ISF's dc value sets the up-conversion and devices stay independent. The eight ring nodes add in power.

The starving gates' own noise moves every stage at once, so it is taken apart from the stage. The whole oscillator, with the ring nodes held, gives each device's noise at `vbn` and at `vbp` referred to vtune. Two more ring runs find the share of each gate in the ring's response to vtune: a vtune step moves both, and a current drawn from `vbp` moves that gate alone. A device's two referred amplitudes are added with those shares, and the devices add in power. The result is frequency noise through Kvco. Its white part is read at 1 MHz, inside the loop's band, because the gate nodes roll it off towards 100 MHz.

| Source | From | Shaping to the output phase |
|---|---|---|
| Ring devices | stage `.noise` and the ISF | error transfer 1/(1 + G) |
| Ring V-to-I and bias | vtune-referred `.noise` at `vbn` and `vbp` | Kvco/(jf) times 1/(1 + G) |
| Filter R1, R3 | 4kTR at the corner's temperature, in series with each resistor, pump open | filter to vtune, Kvco/(jf), 1/(1 + G) |
| Charge pump | output `.noise` with up and down on, into vctrl held at lock | filter, Kvco/(jf), 1/(1 + G) |
| Reference receiver | output `.noise` at `amp` over its gain and the board sine's slope | N G/(1 + G) |

The pump's white noise, read at 100 MHz, flows only during the PFD's reset pulse, so it is scaled by the pulse's share of the reference period, and its flicker by the square of that share. The pulse is measured on a transient of the PFD driving the pump. The receiver's timing noise is its output noise at `amp` over the gain at 50 MHz and the slope of a 400 mV peak differential sine, sampled once a reference period, so every band of its spectrum up to 20 GHz folds below 25 MHz. Noise over slope at the crossing is the random jitter of Analysis of Common-Mode Interference and Jitter of Clock Receiver Circuits With Improved Topology, section IV.A. Its section II.B finds an ISF as the timing error over the area of an injected impulse swept across the phase, which is the method used here for the ring, with charge in place of voltage.

The loop gain is G = Icp Z Kvco / (N s) e^(-s T/2), with the third-order filter, N = 16 and the half-period sampling delay. Each output phase density is integrated from 10 kHz to 25 MHz and turned into rms jitter at 800 MHz. The phase noise by source goes to `phase_noise.csv` in the run folder, in dBc/Hz at 20 points a decade.

Not included: the divider, the PFD's own devices, the phase buffers after the ring, the window comparators, supply noise and the board's source beyond its 50 ohm resistors.

## Use

`budget(Loop(...), band=..., vtune=...)` runs the decks under `$SIGNOFF_DIR/noise` and returns the total and each source's part in ps rms. The model bench calls it with its fitted pump current, Kvco, filter values, N and delay. For a run outside signoff, `python3 -m traclk.noise --folder DIR` writes a tt header and the cells into DIR and uses the architecture's nominal loop values, which options can replace.

## Results with the fitted loop

The model bench runs the budget at every corner with its own fit of the pump current, Kvco and filter at N = 16, at the band and vtune that its linear loop finds for 800 MHz (run M of the README, `signoff sim signoff/traclk.toml model --corner tt,ss,ff -j 3`, schematic with the reworked V-to-I and the held bank plates). The specification judges jitter at tt.

| Source, ps rms | tt | ss | ff |
|---|---|---|---|
| Ring devices | 1.58 | 2.02 | 1.36 |
| Ring V-to-I and bias | 2.49 | 2.70 | 2.41 |
| Filter R1 | 1.30 | 1.44 | 1.17 |
| Filter R3 | 1.01 | 1.11 | 0.91 |
| Charge pump | 0.66 | 0.76 | 0.59 |
| Reference receiver | 0.29 | 0.29 | 0.29 |
| Total | 3.45 | 3.91 | 3.21 |
| Lock point | band 11, vtune 0.928 V | band 15, vtune 0.952 V | band 4, vtune 0.878 V |

The ring devices and the V-to-I together now sit near the plan's 3.5 ps for the ring. The ISF's rms and dc values were 0.405 and 0.055 at tt. The first estimate, below, was made before the V-to-I rework, with the nominal loop.

## First results at tt

Command `python3 -m traclk.noise --folder /tmp/runs/noise/full5 --band 12 --vtune 0.8243`, schematic, tt, with the nominal loop (26.7 uA, 376 MHz/V, 18 kohm, 20 pF, 0.3 pF, 10 kohm, 0.2 pF, N = 16, 10 ns). A run with the band search found the same band and vtune and the same parts.

| Source | Estimate, ps rms | Share of the variance | Plan |
|---|---|---|---|
| Ring devices | 1.75 | 0.2 % | ring 3.5 |
| Ring V-to-I and bias | 41.92 | 99.6 % | |
| Filter R1 | 1.31 | 0.1 % | 1.3 |
| Filter R3 | 1.00 | 0.1 % | |
| Charge pump | 0.77 | 0.0 % | 0.5 |
| Reference receiver | 0.29 | 0.0 % | 1 |
| Total | 42.00 | | 4, limit 10 |

The total misses the specification's 10 ps by four times, and the ring's V-to-I and bias alone account for it (`noise-ring-bias.md`). Without that source the rest adds to 2.5 ps.

| Intermediate | tt |
|---|---|
| Lock point | band 12, vtune 0.824 V, 800.1 MHz |
| ISF rms and dc, normalised to q_max | 0.423, 0.065 |
| q_max | 288 fC |
| Doubled kick against twice a single one | -2.1 % |
| Share of `vbp` in the ring's gain | 70 % |
| Pump on time | 0.94 % of the period (188 ps) |
| Receiver gain at 50 MHz, `amp` over the differential input | 19.2 |
| Receiver timing noise before the loop | 0.72 ps rms at each edge |
| Flicker slope, ring stage and V-to-I | f^-0.84 |
| Ring devices at 10 MHz offset, closed loop | -127 dBc/Hz |

## Run time

With band and vtune given the decks took 99 s of ngspice CPU at tt on the first ring, of which the ISF transient took 68 s and the three ring runs 19 s. On the reworked ring with the plate holds, run M's budget took 280, 272 and 281 s of ngspice CPU at tt, ss and ff, most of it in the ISF transient.
