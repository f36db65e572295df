# ring_vco: noise of the V-to-I and the starving-gate bias

## Case

The jitter estimate at tt put 41.9 ps rms of its 42.0 ps on the ring's V-to-I and bias, against the specification's 10 ps in all (`noise-ring-bias.md`). With the stage's `arm` port tied high in the noise tool, the same run gives the figures in the first column below.

## Cause

Every starving device takes its gate from `vbn` or `vbp`, so noise on those nodes moves all eight stages together, as a voltage on vtune would, and the loop does not suppress it inside its 2.4 MHz band. Referred to vtune the bias chain gave 238 nV/rtHz white and 613 nV/rtHz at 1 MHz. Four mirrors stood between vtune and the gates (sum, vbn, vbn to vbp, subtract), each adding its own noise, and the gates were set by single diodes of 0.3 um2 (`vbn`) and 0.7 um2 (`vbp`), copied 1:218 and 1:170 to the starving devices. The flicker of those diodes and of the floor diode `xibiasdiode`, and the white noise of `xibiasdiode` and of the bias cell's ring output, passed to the gates unfiltered.

Referred to vtune, a device's noise is its current noise over the V-to-I's transconductance. Since the ring needs a fractional gain near 0.47 per volt, that transconductance is tied to the reference current, and white noise falls only with more current or with fewer devices in the chain. Flicker falls with the gate area of the devices that set the gates.

## Fix

The tuning currents now sum straight into the `vbp` diode. `xtunen` sinks from `vbp`, and `xtunep` drains into the source of the floor devices, where it subtracts from the floor without a mirror. `vbn` is fed from `vbp` by one pfet stack. The reference branches carry about 2.5 times the current of the first ring, with the tuning resistors at 32 squares.

| Part | First ring | Now |
|---|---|---|
| `vbp` diode | one pfet, 1.98/0.35 | four lvt pfets in series, each 22.5/0.35 |
| `vbn` diode | one nfet, 0.99/0.3, mirrored from the sum | six nfets in series, each 11.9/0.3, fed by four pfets of 21/0.35 |
| Floor | three times ibias, undegenerated | about 7.5 times ibias, seven lvt units of 16/1 over 25 kohm each, gate behind 2 Mohm and 20 pF |
| Tuning | 80 squares, through sum and subtract mirrors | 32 squares, straight into `vbp` |

A stack of short units acts as one long device for flicker but keeps the threshold of the starving length. A single long diode tracked the starving devices poorly. In an operating-point test at tt, with the copy 0.5 V below vdd, a 1.05 um diode moved the mirror ratio by 12 % from -40 to 105 C, and a stack of three 0.35 um units by 5 %. The floor carries no tuning, so its gate sits behind a 4 kHz low-pass that removes the noise of `ibias`, the bias cell's output mirror and the floor diode. The filter is shorted while `en` is low, so the floor settles within the sequencer's bias and preset wait of 192 reference cycles. In a transient with the bias enabled from off and `en` rising at 3.84 us, the floor gate was within 1.0 mV of its value 2 us later at tt and within 2.3 mV at ss, about 0.2 and 0.6 % of the floor current. The bias cell needs no change.

The stacks still lose about 8 % more mirror ratio from -40 to 105 C than single diodes, which moved the drift at band 8 by -3 to -7 % with the first floor. `xibiasdiode` is therefore a quarter of a floor unit's width, so the floor gains a part that rises with temperature, and its resistor (69 squares against the units' 77) sets the floor at 27 C. The cost is a wider spread of the fractional gain between corners.

The tuning path has no pole below the gate nodes' own. From vtune, `vbp` is 3 dB down at 61 MHz and `vbn` at 49 MHz (before, 25 and 68 MHz), from `.ac` on the oscillator with the ring nodes held, at tt.

The noise tool needed three repairs to measure this: the stage's `arm` port tied high, the resistors' noise read from the `.noise` summary (ngspice names them `inoise_total_r.NAME`, which the parser skipped), and the gate shares solved from a pull on each gate, since `vbn` now follows `vbp` and not the reverse.

## Results

Jitter by source in ps rms at 800 MHz, 10 kHz to 25 MHz, schematic, tt, nominal loop. Before: `python3 -m traclk.noise --folder /tmp/runs/ringnoise/base --band 12 --vtune 0.8243`. After: `python3 -m traclk.noise --folder /tmp/runs/ringnoise/c5`, whose search found band 11 at vtune 0.918 V (800.0 MHz).

| Source | Before | After |
|---|---|---|
| Ring V-to-I and bias | 41.90 | 2.46 |
| Ring devices | 1.86 | 1.53 |
| Filter R1 | 1.31 | 1.31 |
| Filter R3 | 1.00 | 1.00 |
| Charge pump | 0.77 | 0.76 |
| Reference receiver | 0.29 | 0.29 |
| Total | 41.98 | 3.42 |

Referred to vtune, the bias chain now gives 27 nV/rtHz white and 32 nV/rtHz at 1 MHz, against 238 and 613 nV/rtHz before. Of the 2.46 ps, white noise alone gives 2.2 ps, mostly from the `vbp` stack, the floor resistors and the tuning resistors. Each of these falls only with more reference current.

The vco bench (`signoff sim signoff/traclk.toml vco --corner CORNER -j 1`, schematic):

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `fmax_mhz` | 1153.4 | 1156.1 | 851.3 | 862.9 | 1665.7 | 1638.4 |
| `fmin_mhz` | 380.9 | 385.4 | 269.6 | 279.3 | 574.1 | 560.2 |
| `overlap_pct` | 81.1 | 80.7 | 76.7 | 75.2 | 84.8 | 85.1 |
| `kvco_frac_per_v` | 0.525 | 0.513 | 0.483 | 0.450 | 0.569 | 0.578 |
| `ring_mw` | 3.84 | 4.00 | 2.88 | 3.00 | 5.21 | 5.37 |

The before figures at ss and ff come from the same bench script run outside signoff on the first ring with the corner's header. The fractional gain now spans 0.450 to 0.578, plus or minus 12.5 % of its mean, against 8 % before.

Drift at band 8 and vtune 0.875 V scaled with the supply, from -40 to 105 C, each corner at its own supply, from a transient of the oscillator with buffers and loads:

| Corner | Before | After |
|---|---|---|
| tt | +0.4 % | -2.5 % |
| ss | +6.3 % | +1.1 % |
| ff | -7.4 % | -8.5 % |

`signoff sim signoff/traclk.toml ring_start --corner CORNER` gave `start_ok` = 1 at tt, ss and ff, with the slowest of the four starts at 16.0, 21.3 and 11.3 ns.
