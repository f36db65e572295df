# traclk

traclk is the clock and strobe-timing PLL of a DRAM PHY on SKY130. It takes a 50 MHz
differential sine from the board and synthesises 600 to 800 MHz in 50 MHz steps (N = 12 to
16), with eight phases 45 degrees apart for DQS and DQ placement, over 1.71 to 1.89 V and
-40 to 105 C. Every analog block is a hand-written transistor-level SPICE subcircuit on the
sky130A PDK, and the control logic is synthesisable SystemVerilog.

```
 refp/refn --> receiver --ref--> pfd --up/dn--> charge_pump --vctrl--> loop_filter --vtune--> ring_vco --> phase_buffers --> ck0..ck7
                  |               ^                 | vrep                                       ^ band[3:0]        |
                  |               |                 v                                            |                  |
                  |               +----- fb ---- divider (Vaucher 2/3 x4) <-----------------------------------------+ ck0
                  |                       |      window_comparator (vrep against the ladder, clocked by ref) --> lo, hi
                  +--> control logic <----+------------------------------------------------------------------- lo, hi
                       bias_en ring_en preset mode band code ratio, registers, locked cal_fail ref_lost drift_lo drift_hi
```

The self-biased receiver squares the reference. A nine-NAND tri-state PFD compares it with
the divided clock and steers a current-steering charge pump, whose replica node is held at
vctrl by a unity-gain buffer. A third-order passive filter of res_high_po and cap_mim_m3_1
tunes a four-stage latch-coupled pseudo-differential ring with a 4-bit MIM band bank, whose
off plates are held at mid-supply. The pump's unit current and the ring's V-to-I gain are
both referred to res_high_po and to a fraction of the supply, so the loop gain rests on
resistor ratios. Two clocked comparators watch the replica node against a supply ladder. The
control logic sequences the start-up, searches the band with the loop closed, detects lock
and its loss, restarts a stalled ring and watches the drift taps.

## Results

Every figure is from the schematics with estimated wire loads (schematic), or from the loop
model fitted to them (model), in run Y, a `bash .ci/run` on a clean clone of commit 3b74619
that ended in SIGNOFF OPEN: every row was met, and only the three rows of the logic's
OpenROAD flow, which is not built yet, stood open on `signoff/pending`. No layout is
extracted in these runs. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off. Rows marked (project) are the project's own; the others are the specification's.

| Row | Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| `vco_low_end` | `vco.fmin_mhz` | at most 600 MHz | 377.8 | 274.6 | 547.9 | schematic |
| `vco_high_end` | `vco.fmax_mhz` | at least 800 MHz | 1099.6 | 820.5 | 1560.0 | schematic |
| `band_overlap` | `vco.overlap_pct` | at least 15 % | 81.1 | 75.7 | 85.3 | schematic |
| `lock_typical`, `lock_corners` | `loop.locked` | 1 | 1 | 1 | 1 | schematic, from the preset (below) |
| `static_phase_error` | `loop.phase_error_ps` | at most 40 ps | 8.11 | 6.29 | 2.35 | schematic, accepted with drifts of -0.19, 0.06 and 0.10 ps against 2 ps |
| `power` | `loop.power_mw` | at most 20 mW, tt | 7.16 | 6.09 | 9.23 | schematic |
| `model_agreement` | `loop.step_error_pct` | at most 20 % | 4.5 | 4.4 | 2.8 | schematic and model |
| `bandwidth_low` | `model.bw_min_mhz` | at least 1.5 MHz | 1.81 | 1.502 | 2.72 | model |
| `bandwidth_high` | `model.bw_max_mhz` | at most 4 MHz | 2.55 | 1.84 | 3.01 | model |
| `phase_margin` | `model.pm_min_deg` | at least 50 deg | 59.8 | 62.2 | 58.2 | model |
| `jitter` | `model.jitter_ps`, an estimate from `.noise` and the ISF | at most 10 ps, tt | 3.93 | 4.20 | 3.46 | model and schematic |
| `temperature_ramp` | `model.ramp_held` | 1 | 1 | 1 | 1 | model, logic in the loop |
| `receiver_jitter` | `crc.dj_ps` | at most 4 ps | 0.016 | 0.386 | 0.305 | schematic |
| `receiver_isf` | `crc.isf_error_pct` | at most 25 % | 11.9 | 0.06 | 3.0 | schematic |
| `receiver_jitter_stretch` (stretch) | `crc.dj_ps` | at most 2 ps | 0.016 | 0.386 | 0.305 | schematic |
| `phase_spacing` | `ring.spacing_error_ps`, 20 samples at tt | at most 12 ps, each | 1.46 to 7.97 | | | schematic |
| `reference_spur` (stretch) | `pump.spur_dbc` | at most -40 dBc | -69.9 | -72.8 | -72.9 | schematic |
| `logic_reset` | `logic.unknown_outputs` | 0 | 0 | | | Icarus |
| `logic_failures`, `logic_cases` | `logic.failures`, `logic.cases` | 0, at least 6 | 0 of 18 | | | RTL around the model |
| `pump_static_error` (project) | `pump.phase_error_ps` | at most 40 ps | 9.18 | 13.02 | 2.74 | schematic |
| `pump_static_error_mismatch` (project) | the same, 20 samples | at most 40 ps, each | 3.53 to 30.70 | | | schematic |
| `receiver_duty` (project) | `receiver.duty_pct` | 45 to 55 % | 49.6 | 49.3 | 49.9 | schematic |
| `pfd_reset_short`, `pfd_reset_long` (project) | `pfd.reset_min_ps`, `reset_max_ps` | 150 to 250 ps | 187.3, 188.1 | 244.9, 245.8 | 154.7, 155.2 | schematic |
| `pfd_gain` (project) | `pfd.gain_ok` | 1 | 1 | 1 | 1 | schematic |
| `divider_ratios` (project) | `divider.wrong_ratios`, ratios 8 to 31, and 13, 15 and 16 at 1.6 GHz | 0 | 0 | 0 | 0 | schematic |
| `pump_current_match` (project) | `charge_pump.mismatch_pct` | at most 3 % | 1.08 | 1.29 | 1.12 | schematic |
| `pump_unit_current` (project) | `charge_pump.unit_ua` | 1.2 to 2.3 uA | 1.66 | 1.34 | 2.08 | schematic |
| `bias_start` (project) | `bias.start_ns`, with the real pump and ring as loads | at most 640 ns | 324 | 379 | 266 | schematic |
| `bias_start_temperature` (project) | the same at -40 and 105 C, 1.71 and 1.89 V | at most 640 ns | 272 to 385 | 344 to 491 | 212 to 300 | schematic |
| `ring_floor_start` (project) | `bias.floor_ns` | at most 1920 ns | 1023 | 1426 | 692 | schematic |
| `ring_floor_start_temperature` (project) | the same at -40 and 105 C, 1.71 and 1.89 V | at most 1920 ns | 935 to 1129 | 1240 to 1639 | 692 to 820 | schematic |
| `comparator_thresholds` (project) | `window_comparator.threshold_error_mv` | at most 3 mV | 0.89 | 0.92 | 0.92 | schematic |
| `ring_start_up` (project) | `ring_start.start_ok`, four starts | 1 | 1 (16.3 ns) | 1 (21.6 ns) | 1 (11.6 ns) | schematic |
| `ring_breaker_trigger` (project) | `ring_start.trigger_peak_v`, band 0, vtune 0 | at most 0.35 V | 0.122 | 0.117 | 0.148 | schematic |

The receiver's jitter is worst at ss, 1.71 V and -40 C, the crossing with the largest
common-mode slope in `doc/receiver.md` (Performance), where the crc bench gives 1.866 ps
against 4 ps and the stretch row's 2 ps (schematic, from
`signoff sim signoff/traclk.toml crc --corner ss --at temp=-40` with commit 9f752bb, whose
receiver, PFD and comparator cells are run Y's, in the table of `doc/receiver.md` under
Common-mode jitter).

The loop bench's runs from the preset in run Y (N = 16, 10 ps largest step):

| Corner | Band | Start off frequency | Lock search points | Settling run | Lock reached | Settling drift | Settling run's error | Static phase error, signed |
|---|---|---|---|---|---|---|---|---|
| tt | 12 | +1.13 % | 2 | 116 cycles | 0.92 us | 0.48 ps | +7.89 ps | +8.11 ps |
| ss | 15 | -8.33 % | 1 | 187 cycles | 1.52 us | 0.08 ps | +7.76 ps | +6.29 ps |
| ff | 4 | -0.09 % | 1 | 97 cycles | 0.60 us | -0.07 ps | -1.99 ps | -2.35 ps |

Other figures of run Y: the largest and smallest band step at 0.875 V are 7.10 and 3.04 %
at tt, 7.94 and 3.23 % at ss and 6.42 and 2.88 % at ff, against 3.7 to 7.5 % in the plan.
Band 8 at 0.875 V runs at 652.8, 483.1 and 924.9 MHz, a fast-cold over slow-hot ratio of
1.92 against 1.8 in the plan. The ring takes 3.97, 3.29 and 5.43 mW and the four-inverter
phase buffers 2.07, 1.90 and 2.26 mW, against 4 and 2 mW in the power budget. The model's
pump gain, taken through the PFD, is 0.83 of the pump's dc current at tt (22.0 against
26.6 uA at N = 16). The receiver's random jitter estimate, from `.noise` at the crossing and
the ISF over 10 kHz to 10 GHz with no loop filtering, is 1.25, 1.38 and 1.03 ps; its
common-mode ISF is plotted in `doc/receiver_isf.png`.

The thinnest margins are the ss bandwidth (1.502 against 1.5 MHz), the ss high end (820.5
against 800 MHz) and the PFD's reset window (154.7 ps at ff against 150 ps, 245.8 ps at ss
against 250 ps). The first two have one cause: at ss, N = 16 needs band 15 at a vtune of
1.06 V, near the top of the control range, where the ring's gain has fallen to 0.34 per
volt. They wait for the graded band bank of the drawn ring, whose plan puts band 15 at
920 MHz at ss.

The runs:

| Run | What | When |
|---|---|---|
| Z | `bash .ci/run` on a clean clone of commit 9fb8d21, with `../shared` beside it and an empty HOME, under `/usr/bin/time -v`, nothing else on the machine; the same row figures as run Y in the Results table, and the run time below | 2026-12-23, 26 min 52 s on 8 cores, SIGNOFF OPEN |
| Y | `bash .ci/run` on a clean clone of commit 3b74619, with `../shared` beside it, under `/usr/bin/time -v`, nothing else on the machine; every table figure above and the run time below | 2026-12-22, 29 min 47 s on 8 cores, SIGNOFF OPEN |
| X | `bash .ci/run` on a clean clone of commit 64eceaa, with `../shared` beside it, the same way, before the pump bench's accuracy fix; the same figures as run Y but the pump bench's | 2026-12-22, 43 min 16 s on 8 cores beside another job, SIGNOFF OPEN |
| P | `signoff sim signoff/traclk.toml pump --corner C` at tt, ss and ff and with `--samples 20 -j 2` at tt, commit 0696fd2 (the pump bench at reltol 2e-5) | 2026-12-22 |
| W | `bash .ci/run` on a clean clone of commit b9be647, the same way, before the CPU work; the CPU table below | 2026-12-22, 39 min 30 s on 8 cores, SIGNOFF OPEN |
| G | The getting-started command below, on a clean clone of commit 30f3954 (the cells of run W) | 2026-12-22, 23 min 45 s, 2,150 s of CPU |
| N | `signoff sim signoff/traclk.toml loop --corner tt --at n=N` for N = 12 to 15, commit 30f3954 | 2026-12-22 |
| D | The loop bench at tt at a 20, 10 and 5 ps largest step, each from its own lock search, commit 8b96a70 (before the pump's start-up pulls) | 2026-12-22 |
| F2 | `signoff sim benches/loop_full.toml loop --corner tt` (`make loop-full`), the whole transistor loop from the preset, commit 30f3954 | 2026-12-22, 37 min 30 s, 2,029 s of CPU |
| M | `signoff sim signoff/traclk.toml model --corner tt,ss,ff -j 3` on the cells of commit e52d7ee; its fits at ss and ff are the logic bench's (`tests/cases/model_fit_*.json`) and its tt run made `doc/phase_noise.png` | 2026-12-21 |
| U | `bash .ci/run` on a clean clone of commit 66ab73b, with the four-inverter phase buffers at a 20 ps step: `phase_spacing` met (2.33 to 8.94 ps) and `lock_corners` missed at ff (`doc/notes/loop-search-ff-repeatability.md`) | 2026-12-21, 102 min on 8 cores, SIGNOFF FAIL |
| T | `bash .ci/run` on a clean clone of commit 7957c40, three-inverter phase buffers, settling run on frequency | 2026-12-21, 71 min on 8 cores |
| F | `make loop-full CORNER=tt` on the first cells, the whole transistor loop for 2 us | 2026-12-20 |

Run N, the loop bench at tt at every ratio (schematic):

| N | Band | Start off frequency | Search points | Settling run | Lock reached | Settling drift | Static phase error | Its drift | `step_error_pct` | Power | CPU |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 12 | 6 | -1.69 % | 2 | 153 cycles | 0.80 us | -0.02 ps | 7.82 ps | -0.02 ps | 6.5 | 6.60 mW | 2,176 s |
| 13 | 8 | +0.63 % | 2 | 133 cycles | 0.92 us | -0.04 ps | 4.66 ps | 0.04 ps | 5.3 | 6.66 mW | 1,845 s |
| 14 | 9 | -2.50 % | 1 | 127 cycles | 0.90 us | 0.06 ps | 0.71 ps | 0.34 ps | 4.9 | 6.96 mW | 1,776 s |
| 15 | 11 | +0.88 % | 2 | 124 cycles | 0.90 us | 0.11 ps | 4.37 ps | -0.09 ps | 3.9 | 7.01 mW | 1,770 s |
| 16 (run W) | 12 | +1.13 % | 2 | 116 cycles | 0.92 us | 0.39 ps | 8.51 ps | -0.32 ps | 4.5 | 7.16 mW | 2,417 s, beside the other benches |

Every ratio locked. Run D measured how far the transistor runs' figures move with the
largest time step at tt: the static phase error read 6.55, 8.51 and 8.65 ps at 20, 10 and
5 ps, its drift -0.22, -0.31 and 0.02 ps, and `step_error_pct` 4.6, 4.6 and 4.5, for 1,020,
1,644 and 2,949 s of CPU. From 10 to 5 ps the static phase error moves 0.14 ps, inside the
2 ps allowed, so CI keeps 10 ps. At ff the settling run's error moved from -5.14 ps at 20 ps
to +0.03 ps at 10 ps (`doc/notes/loop-search-ff-repeatability.md`), which is why 20 ps was
left.

Run F2 ran the whole loop on transistors from the same preset as the settling run at tt,
for the settling run's 116 cycles. It started 1,667 ps from lock, was in lock from 0.92 us,
and ended locked with a signed static phase error of +7.85 ps over its last ten cycles
(drift 0.23 ps) and 7.16 mW, against +7.57 ps for the settling run of run W, whose ring,
buffers and divider are a stand-in. Its phase error is plotted in `doc/lock_transient.png`
(made by `doc/plots/lock_transient.py` from the run's `edges.txt`).

### Not met or not built

Everything still open stands in `signoff/pending`, which `make check` prints: the
logic's OpenROAD flow, the four faults, the drawn ring and its configuration, three make
targets, the figures of the plan that the binary bank misses, the pump bench's CPU budget
(Run time, below), and the loop's static phase error against a tighter simulator tolerance,
which the pump bench's accuracy finding calls for and which is not yet measured.

## Getting started

On a machine with the tools of the table below and sky130A in `$PDK_ROOT`, this installs what
the project takes from the package registries and runs the loop bench at the typical corner,
printing its figures (about 25 minutes of wall time and 36 minutes of CPU):

```
apt-get install -y -qq make patch >/dev/null && python3 -m pip install -q -r requirements.txt && make loop CORNER=tt
```

This runs what CI runs: the build, the tests and `signoff run` on every configuration in
`signoff/`, then prints `signoff/pending`:

```
bash .ci/run
```

Both were run as written on a clean clone of the main line (runs G and W below).

## Tools

| Tool | Use |
|---|---|
| `signoff` | Sign-off of every row of the specification at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. |
| ngspice 45 | All circuit simulation, one thread a run, with d_cosim for the logic in the loop model |
| OpenVAF | Compiles the model's oscillator, divider and reference (`model/*.va`) to OSDI |
| Icarus Verilog 13 | The RTL testbench, the reset test and the d_cosim model of the logic in the logic bench |
| Verilator 5 with g++ | The d_cosim model of the logic in the model bench's temperature ramps, which it runs about a quarter faster than Icarus |
| Yosys with `read_slang` | Synthesis of the logic to `sky130_fd_sc_hd` |
| Python 3 with NumPy, pytest and matplotlib | Benches, measurement code, tests and plots |
| sky130A in `$PDK_ROOT` | Device models, and the kit's inverter and cells used as loads and by the synthesis |

`.ci/run` installs `make`, `patch` and the Python packages of `requirements.txt`, checks that
the other tools are on the path, and runs `make check`.

## Make targets

| Target | What it does |
|---|---|
| `make check` | `make build`, `make test`, then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |
| `make build` | Checks the cells, compiles the model with OpenVAF and the RTL with Icarus under `build/` |
| `make test` | The tests of the measurement, fit, noise and deck code (`tests/`) |
| `make vco`, `make model CORNER=ss` | One bench at one corner through `signoff sim` |
| `make loop CORNER=ff N=13` | The loop bench at one corner and one ratio from 12 to 16 (N = 16 by default) |
| `make logic` | The logic bench |
| `make ring` | The ring bench at one corner with the row's 20 mismatch samples, about 11 minutes of CPU |
| `make crc CORNER=ss TEMP=-40` | The crc bench at a chosen corner and temperature |
| `make isf CORNER=ss TEMP=-40` | The receiver's ISF at a chosen corner and temperature, printed and plotted in `build/receiver_isf.png` |
| `make budget` | The model bench at tt and a plot of the phase noise estimate by source in `build/phase_noise.png` |
| `make loop-full CORNER=tt` | The whole transistor loop from the preset for as long as the settling run, from `benches/loop_full.toml` (run F2 took 38 minutes at tt) |

`doc/phase_noise.png` was made by `doc/plots/phase_noise.py` from the `phase_noise.csv` of run M
at tt.

## Blocks

| Cell | Ports | Function |
|---|---|---|
| `receiver` | `inp inn out vdd vss` | Self-biased complementary amplifier and two inverters |
| `pfd` | `ref fb up upb dn dnb vdd vss` | Nine-NAND tri-state PFD, inverter delay in the reset path |
| `charge_pump` | `up upb dn dnb code4..code0 preset vmid ibias vctrl vrep vdd vss` | Current-steering pump, unit 1.67 uA, unity-gain replica buffer, preset to vmid, start-up pulls on its pmos bias lines |
| `loop_filter` | `vctrl vtune vss` | R1 18 kohm and C1 20 pF, C2 0.3 pF, R3 10 kohm and C3 0.2 pF |
| `ring_vco` | `vtune band3..band0 ibias en r0..r7 vdd vss` | Four-stage ring, V-to-I, 4-bit band bank (band 15 fastest) with off plates held at mid-supply, floor filter precharged from the bias line while disabled |
| `phase_buffers` | `r0..r7 ck0..ck7 vdd vss` | Four inverters from each phase's own ring node, a 2.5/0.3 um first nfet, equal loads on every phase |
| `divider` | `clk ratio4..ratio0 fb vdd vss` | Four TSPC 2/3 cells with range extension, ratio 8 to 31 |
| `bias` | `en ibias_pump ibias_ring vdd vss` | Beta multiplier and supply-over-resistor references |
| `window_comparator` | `vrep clk mode lo hi vmid vdd vss` | Two clocked comparators, res_high_po ladder and tap select |
| `traclk_logic` (`rtl/`) | see `doc/control_logic.md` | Sequencer, band search, lock detector, drift monitor, registers, reference watchdog |

`spice/traclk.spice` joins the nine cells. Its control inputs (`bias_en`, `ring_en`, `preset`,
`mode`, `band3..band0`, `code4..code0`, `ratio4..ratio0`) come from the control logic, and
`ref`, `fb`, `lo` and `hi` go back to it. Buses are separate nodes, most significant bit
first. Benches load each phase with 50 fF and one `sky130_fd_sc_hd__inv_1`.

## Benches

| Bench | What it runs | Figures judged |
|---|---|---|
| `vco` | Ring, buffers and bias, every band between the drift taps at the corner's supply | `fmin_mhz`, `fmax_mhz`, `overlap_pct` |
| `ring_start` | Ring start from both latched states, `en` high from power-up and after an enable pulse, and the latch breaker's trigger in a running ring at band 0 | `start_ok`, `trigger_peak_v` |
| `loop` | The specification's two runs in place of the whole transistor loop, with the lock-voltage search and the step run (below) | `locked`, `phase_error_ps`, `power_mw`, `step_error_pct` |
| `model` | Fits the loop model to the cells at the corner, then the linear loop at N = 12 to 16, the temperature ramps with the logic in the loop and the jitter estimate | `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`, `ramp_held`, `jitter_ps` |
| `logic` | The reset test, the RTL testbench, the synthesis and 18 closed-loop cases of the logic around the model | `unknown_outputs`, `failures`, `cases` |
| `pump` | The PFD driving the pump in lock at vctrl of 0.55, 0.875 and 1.20 V (scaled with vdd), and 20 mismatch samples at tt | `phase_error_ps`, `spur_dbc` |
| `ring` | Ring, buffers, divider and bias at 800 MHz, at the band that the logic's search keeps for N = 16 and the vtune found in the same run, 20 mismatch samples at tt | `spacing_error_ps` |
| `crc` | The receiver driven from the board's sine and loaded by the PFD and the comparators: its common-mode ISF from paired kicks, the jitter of a 1 MHz tone of 8 mV rms, and a random jitter estimate from `.noise` and the ISF | `dj_ps`, `isf_error_pct` |
| `receiver`, `pfd`, `divider`, `charge_pump`, `bias`, `window_comparator` | One deck a block under `benches/blocks/` | the block rows of the table |

The loop bench runs at N = 16 in CI and at any N from 12 to 16 with `make loop N=13`. Every
run takes a 10 ps largest step (a 20 ps step scattered the ring's period at ff,
`doc/notes/loop-search-ff-repeatability.md`). The reference is a 50 MHz sine of 400 mV peak
differential at 0.9 V common mode through 50 ohm per side, and static phase error is the size
of the mean time from the reference's rising edge to the feedback's at the PFD. The prelim
finds the band as calibration does (a binary search at the ladder's mid tap), the ring's
frequency at that band from 0.45 to 1.30 V with two points astride the expected lock
voltage, R1 and C1. Beside it the loop model is fitted to the cells at the corner
(`block_fit`), and its measurement of the pump's current through the PFD serves the
settling plan too. Then it runs, in parallel and one thread each:

1. The lock-voltage search: open-loop runs of every block on transistors with the filter
   floating, chained from one to the next, from the curve's lock voltage until the ring runs
   at N x 50 MHz within 0.005 % and drifts by less than that over its window. The first
   point's run also gives the crossings of the divider's own output edge at 10, 30, 50, 70
   and 90 % of the supply.
2. The settling run, from the preset: the filter at the ladder's mid tap scaled with the
   supply, pump code N, the searched band and the feedback 30 degrees late. The ring,
   buffers and divider are one phase integrator that follows the measured curve and draws
   the divider's edge, so the run starts off frequency (`settle_start_error_pct`) and
   acquires (`settle_lock_us`). The window comparator, whose outputs drive nothing here, is
   its stand-in too, with 8 fF on the receiver for its clock input, which keeps the
   reference edge at the PFD within 0.4 ps (`doc/notes/loop-bench-cpu.md`). Its length is fixed before it starts, by the linear loop
   with the prelim's figures run to 0.1 ps of drift (`doc/notes/loop-settling-plan.md`).
   The mean of its last 10 cycles must lie within 2 ps of the 10 before
   (`settle_drift_ps`).
3. The step run: 20 cycles on transistors from the searched lock voltage with the feedback
   1 ns late, from the search's snapshot 6 ns ahead of a feedback edge. Every feedback period must hold N ring cycles, the late edge must pump vctrl
   up and the early edges of the overshoot pump it down, and the error must stay within the
   model's envelope from the same start plus 100 ps. The same cycles give `step_error_pct`
   against the model (`model`'s `step_response`), whose pump gain is the charge per
   picosecond of offset that the pump delivers through the PFD, measured at the corner. A
   failed model fails the step run.
4. The static phase error run: 30 cycles on transistors from the settling run's final
   filter, pump and bias state and phase offset, moved to the searched lock voltage, with
   the ring, buffers and divider from the search's snapshot. `phase_error_ps` is the size of
   the mean of cycles 21 to 30, accepted only when it is within 2 ps of the mean of cycles
   11 to 20 (`spe_drift_ps`). Its last ten cycles give `power_mw`.

`locked` is 1 only when the search found the lock voltage, the settling run locked (every
error of its last 20 cycles within 100 ps and every period within 0.1 %) and settled, the
static phase error run held lock over its 30 cycles with its drift accepted, and the step run
passed. `phase_error_ps` and `power_mw` read nan unless the search, the settling run and the
static phase error run all held (`traclk/loop_verdict.py`).

## Run time

Run Z, on the cells and benches as they stand, took 26 min 52 s of wall time on 8 cores and
10,092 s of CPU (9,880 s user and 212 s system, from `/usr/bin/time -v` around
`bash .ci/run`), within the plan's CPU budget of about 14,000 s and the specification's aim of
30 minutes. On 2 cores that CPU is about 84 minutes, inside CI's 120. Run Y took 29 min 47 s
and 11,429 s on the same cells and benches. Nothing simulated changed between runs Y and Z,
so their difference is the spread between runs. Run W, before the CPU work, took 39 min 30 s
and 12,731 s. Run X took 43 min 16 s and 13,665 s beside another job's ngspice runs, so its
CPU compares with none of them. The benches run side by side, so every figure below was taken
under CI's own load. The command benches print their own CPU (`bench_cpu_s`, the bench and
every ngspice it started). The decks print none, so in run Y each deck was run again from its
own command line in the run's build folder under `/usr/bin/time`, eight at a time. In run Z
the decks were not timed again, and the loop bench's runs were not read one by one.

| Item | Run W, tt / ss / ff | Run Y, tt / ss / ff | Run Z, tt / ss / ff | CPU budget | Met |
|---|---|---|---|---|---|
| `loop` bench | 2,417 / 2,643 / 2,391 s | 2,089 / 2,039 / 2,007 s | 1,742 / 1,813 / 1,749 s | 2,300 s a corner | yes |
| its prelim, search, settling, step and static phase error runs at ss | 168, 132, 851, 524, 796 s | 162, 138, 562, 509, 536 s | not read | | |
| its chain, prelim + search's first point + settling + static phase error | about 1,570 / 1,950 / 1,590 s | about 1,300 / 1,400 / 1,310 s | not read | 1,800 s | yes, in run Y |
| `model` bench | 380 / 370 / 443 s | 350 / 347 / 400 s | 341 / 342 / 378 s | 420 s | yes |
| `vco` bench | 112 / 116 / 182 s | 111 / 112 / 136 s | 104 / 105 / 140 s | 180 s | yes |
| `crc` bench | 72 / 78 / 85 s | 76 / 85 / 83 s | 83 / 73 / 74 s | 130 s | yes |
| the other block decks | 216 / 204 / 259 s | 217 / 207 / 269 s | not timed | 280 s | yes, in run Y |
| `ring` bench, 20 samples at tt | 659 s | 710 s | 591 s | 900 s | yes |
| `pump` bench, three corners and 20 samples | 1,543 s | 1,511 s, of which the 20 samples and tt 1,279 s | not timed | 900 s | no, by 611 s in run Y |
| `logic` bench | 358 s | 329 s | 327 s | 400 s | yes |
| build, tests and signoff outside the benches | 75 s for build and tests | | not timed | 500 s | yes, in run W |
| `flow` bench, `ring_vco` configuration, four faults | not built | not built | not built | 400, 250 and 700 s | |
| `.ci/run` in all | 12,731 s | 11,429 s | 10,092 s | about 14,000 s | yes |

The loop bench takes about half of the CPU. Its chain is the prelim, the lock search's first
point, whose feedback edge the settling run needs, the settling run and the static phase
error run. At ss the settling run lasts 187 cycles, because its start 8.3 % slow at band 15
leaves the loop furthest from lock.

What changed between runs W and Y, measured in runs of the old and the new deck started
together on the schematic:

| Bench | Change | CPU, before and after | Note |
|---|---|---|---|
| `loop` | The settling run's window comparator is its stand-in, its waveforms go to a raw file, the pump gain comes from the model's fit, and the step and static phase error runs start 6 ns ahead of a feedback edge | settling run at ss 575 s against 404 s | `doc/notes/loop-bench-cpu.md` |
| `model` | Ring runs at -40 C held to 25 ps, ramps approach their edges to 5 ps | 380, 370 and 443 s against 325, 314 and 359 s | `doc/notes/model-bench-cpu.md` |
| `vco` | Ring runs at -40 C held to 25 ps | 182 s against 125 s at ff | the same |
| divider deck | The 200 MHz run's largest step 125 ps | 86 s against 73 s at ff | the same |
| `pump` | reltol 2e-5, which the net charge needs, with windows set by the settling, and one parse | 1,488 s against 1,850 s in all | `doc/notes/charge_pump-lock-bench-cpu.md` |

The pump bench now costs more: at reltol 1e-4 its figures were up to 4.5 ps off converged
runs, and the tighter tolerance is a correction, not a cut. A quarter of each of its lock
runs is the held-off ring's buffers and loads, which only a separate lock deck would drop.
The pump bench's budget, the one still missed, stands in `signoff/pending`.

## How the loop was closed

The loop was first closed at tt around the behavioural stand-ins of `model/blocks.spice`,
with the real filter, and the blocks were then swapped for their transistors one at a time
(`benches/loop.py --models`, 2 us, N = 16, feedback 1 ns late, schematic, on the first cells).

| Transistor blocks | Locked | Static phase error |
|---|---|---|
| filter only | yes | 0.3 ps |
| receiver | yes | 1.6 ps |
| receiver, PFD | yes | 8.8 ps |
| receiver, PFD, divider | yes, after the fix in `doc/notes/loop-operating-point.md` | 11.1 ps |
| receiver, PFD, pump, bias, comparators | yes | 25.0 ps |
| all nine (run F) | yes | 20.4 ps |

## Documents

- `doc/design_review.rst`: the findings of the design reviews and what covers each.
- `doc/receiver.md`: the receiver and what changed from its source design.
- `doc/control_logic.md`: the control logic, its registers, rules and verification.
- `doc/model.md`: the loop model, its fit and its figures.
- `doc/notes/`: design failures met on the way, each with its cause and fix.
