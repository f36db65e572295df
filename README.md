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
model fitted to them (model). No layout is extracted in these runs. Only a `signoff run`
whose last line reads SIGNOFF PASS is signed off; run T ended in SIGNOFF FAIL only because
`signoff/pending` still listed the static phase error row, which it met at every corner, and
that row has since been taken off the list, so the same run now ends in SIGNOFF OPEN. Rows
marked (project) are the project's own; the others are the specification's.

| Row | Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| `vco_low_end` | `vco.fmin_mhz` | at most 600 MHz | 385.6 | 279.5 | 560.5 | schematic |
| `vco_high_end` | `vco.fmax_mhz` | at least 800 MHz | 1142.7 | 850.4 | 1625.8 | schematic |
| `band_overlap` | `vco.overlap_pct` | at least 15 % | 80.4 | 75.0 | 84.8 | schematic |
| `lock_typical`, `lock_corners` | `loop.locked` | 1 | 1 | 1 | 1 | schematic (the specification's two runs) |
| `static_phase_error` | `loop.phase_error_ps` | at most 40 ps | 10.74 | 5.41 | 1.73 | schematic, accepted with drifts of 0.93, 1.65 and 1.38 ps against 2 ps |
| `power` | `loop.power_mw` | at most 20 mW, tt | 7.02 | 5.71 | 9.02 | schematic |
| `model_agreement` | `loop.step_error_pct` | at most 20 % | 3.6 | 4.3 | 2.7 | schematic and model |
| `bandwidth_low` | `model.bw_min_mhz` | at least 1.5 MHz | 1.93 | 1.75 | 2.86 | model |
| `bandwidth_high` | `model.bw_max_mhz` | at most 4 MHz | 2.31 | 2.09 | 3.15 | model |
| `phase_margin` | `model.pm_min_deg` | at least 50 deg | 60.4 | 63.0 | 58.4 | model |
| `jitter` | `model.jitter_ps`, an estimate from `.noise` and the ISF | at most 10 ps, tt | 3.81 | 4.29 | 3.51 | model and schematic |
| `temperature_ramp` | `model.ramp_held` | 1 | 1 | 1 | 1 | model, logic in the loop |
| `receiver_jitter` | `crc.dj_ps` | at most 4 ps | 0.016 | 0.386 | 0.305 | schematic |
| `receiver_isf` | `crc.isf_error_pct` | at most 25 % | 11.9 | 0.06 | 3.0 | schematic |
| `receiver_jitter_stretch` (stretch) | `crc.dj_ps` | at most 2 ps | 0.016 | 0.386 | 0.305 | schematic |
| `phase_spacing` | `ring.spacing_error_ps`, 20 samples at tt | at most 12 ps, each | 4.2 to 15.0, one sample over | | | schematic, missed |
| `reference_spur` (stretch) | `pump.spur_dbc` | at most -40 dBc | -74.2 | -71.9 | -73.9 | schematic |
| `logic_reset` | `logic.unknown_outputs` | 0 | 0 | | | Icarus |
| `logic_failures`, `logic_cases` | `logic.failures`, `logic.cases` | 0, at least 6 | 0 of 18 | | | RTL around the model |
| `pump_static_error` (project) | `pump.phase_error_ps` | at most 40 ps | 4.6 | 10.8 | 3.7 | schematic |
| `pump_static_error_mismatch` (project) | the same, 20 samples | at most 40 ps, each | 4.6 to 30.1 | | | schematic |
| `receiver_duty` (project) | `receiver.duty_pct` | 45 to 55 % | 49.6 | 49.3 | 49.9 | schematic |
| `pfd_reset_short`, `pfd_reset_long` (project) | `pfd.reset_min_ps`, `reset_max_ps` | 150 to 250 ps | 187.4, 188.2 | 244.9, 245.8 | 154.8, 155.4 | schematic |
| `pfd_gain` (project) | `pfd.gain_ok` | 1 | 1 | 1 | 1 | schematic |
| `divider_ratios` (project) | `divider.wrong_ratios`, ratios 8 to 31 | 0 | 0 | 0 | 0 | schematic |
| `pump_current_match` (project) | `charge_pump.mismatch_pct` | at most 3 % | 1.08 | 1.29 | 1.12 | schematic |
| `pump_unit_current` (project) | `charge_pump.unit_ua` | 1.2 to 2.3 uA | 1.66 | 1.34 | 2.08 | schematic |
| `bias_start` (project) | `bias.start_ns` | at most 640 ns | 286 | 329 | 241 | schematic |
| `bias_start_temperature` (project) | the same at -40 and 105 C, 1.71 and 1.89 V | at most 640 ns | 243 to 356 | 308 to 467 | 190 to 268 | schematic |
| `ring_floor_start` (project) | `bias.floor_ns` | at most 1920 ns | 1023 | 1439 | 693 | schematic, `signoff sim`, not yet in a CI run |
| `ring_floor_start_temperature` (project) | the same at -40 and 105 C, 1.71 and 1.89 V | at most 1920 ns | 935 to 1129 | 1241 to 1639 | 693 to 821 | schematic, `signoff sim`, not yet in a CI run |
| `comparator_thresholds` (project) | `window_comparator.threshold_error_mv` | at most 3 mV | 0.89 | 0.92 | 0.92 | schematic |
| `ring_start_up` (project) | `ring_start.start_ok`, four starts | 1 | 1 (15.8 ns) | 1 (21.1 ns) | 1 (14.0 ns) | schematic |
| `ring_breaker_trigger` (project) | `ring_start.trigger_peak_v`, band 0, vtune 0 | at most 0.35 V | 0.123 | 0.118 | 0.149 | schematic, `signoff sim`, not yet in a CI run |

Other figures of run T: the largest and smallest band step at 0.875 V are 7.31 and 3.21 %
at tt, 8.18 and 3.33 % at ss and 6.56 and 2.98 % at ff, against 3.7 to 7.5 % in the plan.
Band 8 at 0.875 V runs at 670.4, 495.1 and 953.1 MHz, a fast-cold over slow-hot ratio of
1.93 against 1.8 in the plan. The ring takes 4.14, 3.18 and 5.45 mW and the buffers 1.78,
1.62 and 1.95 mW. The model's pump gain, taken through the PFD, is 0.82 of the pump's dc
current at tt. The receiver's random jitter estimate, from `.noise` at the crossing and the
ISF over 10 kHz to 10 GHz with no loop filtering, is 1.25, 1.38 and 1.03 ps; its common-mode
ISF is plotted in `doc/receiver_isf.png`. The thinnest margins are the ff drift of the static
phase error run (1.38 against 2 ps), the PFD's reset window (154.8 ps at ff against 150 ps,
245.8 ps at ss against 250 ps) and the ss bandwidth (1.75 against 1.5 MHz).

The runs:

| Run | What | When |
|---|---|---|
| U | `bash .ci/run` on a clean clone of commit 66ab73b on branch `candidate`, with four-inverter phase buffers and faster vco, model and loop benches, the other cells as here. It met `phase_spacing` on the schematic (2.33 to 8.94 ps over the 20 samples) and missed `lock_corners` at ff, where the lock search found no point inside its tolerance, so neither change is in the main line (`signoff/pending`) | 2026-12-21, 102 min on 8 cores, SIGNOFF FAIL |
| T | `bash .ci/run` (`make check`) on a clean clone of commit 7957c40; every table figure above. The next commit takes the static phase error row off `signoff/pending` and changes documents only | 2026-12-21, 71 min on 8 cores |
| L | `signoff sim signoff/traclk.toml loop --corner tt`, `--corner ss` and `--corner ff`, with the second attempt at the lock rows and the earlier phase buffers (`doc/notes/loop-lock-method-miss.md`) | 2026-12-21 |
| R | `signoff sim signoff/traclk.toml ring --corner tt --samples 20 -j 1`, before and after the phase buffers changed (`doc/notes/phase_buffers-mismatch.md`) | 2026-12-21 |
| S | `bash .ci/run` on a clean clone of commit e52d7ee, the previous cells and loop method | 2026-12-21, 74 min on 8 cores |
| F | `make loop-full CORNER=tt`, the whole transistor loop at N = 16 for 2 us | 2026-12-20, first cells |

Run F was made on the first cells, before the V-to-I rework, the pump rework and the plate
holds. It locked with 20.4 ps of static phase error and 6.40 mW, and its phase error is
plotted in `doc/lock_transient.png` (made by `doc/plots/lock_transient.py` from the run's
`edges.txt`). It is kept as a record of the method and has not been repeated on these cells.

The lock rows were missed in run S and met in run T after two changes to the loop model
and the settling run (`doc/notes/loop-lock-method-miss.md`): the model takes its pump gain
through the PFD, and the settling run's feedback edge follows the divider's own. In run L,
with the earlier phase buffers, the static phase error run drifted by -3.87 ps at tt and
2.49 ps at ff and was not accepted there; the cause of that start transient was not found,
and the ff drift of run T (1.38 ps) leaves little margin.

### Not met or not built

Everything below stands in `signoff/pending`, which `make check` prints.

See `signoff/pending`.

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
| `make ring` | The ring bench at one corner with the row's 20 mismatch samples, about 45 minutes of CPU |
| `make crc CORNER=ss TEMP=-40` | The crc bench at a chosen corner and temperature |
| `make isf CORNER=ss TEMP=-40` | The receiver's ISF at a chosen corner and temperature, printed and plotted in `build/receiver_isf.png` |
| `make budget` | The model bench at tt and a plot of the phase noise estimate by source in `build/phase_noise.png` |
| `make loop-full CORNER=tt` | The whole transistor loop from the preset for as long as the settling run, about an hour a corner, from `benches/loop_full.toml` |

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
voltage, the pump's current through the PFD, R1 and C1. Then it runs, in parallel and one
thread each:

1. The lock-voltage search: open-loop runs of every block on transistors with the filter
   floating, chained from one to the next, from the curve's lock voltage until the ring runs
   at N x 50 MHz within 0.005 % and drifts by less than that over its window. The first
   point's run also gives the crossings of the divider's own output edge at 10, 30, 50, 70
   and 90 % of the supply.
2. The settling run, from the preset: the filter at the ladder's mid tap scaled with the
   supply, pump code N, the searched band and the feedback 30 degrees late. The ring,
   buffers and divider are one phase integrator that follows the measured curve and draws
   the divider's edge, so the run starts off frequency (`settle_start_error_pct`) and
   acquires (`settle_lock_us`). Its length is fixed before it starts, by the linear loop
   with the prelim's figures run to 0.1 ps of drift (`doc/notes/loop-settling-plan.md`).
   The mean of its last 10 cycles must lie within 2 ps of the 10 before
   (`settle_drift_ps`).
3. The step run: 20 cycles on transistors from the searched lock voltage with the feedback
   1 ns late. Every feedback period must hold N ring cycles, the late edge must pump vctrl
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

Wall and CPU times of run T, where every bench ran beside the others on 8 cores, so the
benches that start their own parallel runs loaded the machine to 10 to 18 threads at first:

| Bench | tt | ss | ff | Limit (`minutes`) |
|---|---|---|---|---|
| `loop`, wall | 59 min | 56 min | 68 min | 100 |
| `loop`, CPU of prelim, feedback edge, search, settling, step and static phase error runs | 187, 174, 297, 1041, 954, 996 s | 148, 156, 824, 1021, 942, 960 s | 239, 204, 1604, 1061, 1046, 1086 s | |
| `ring`, CPU a sample | 85 to 175 s (run R) | | | 10 a sample |
| `crc`, CPU, in runs of its own outside run T | 234 s | 235 s | 261 s | 30 |

The loop bench's critical path is the search, then the settling run's wait for it, then the
static phase error run. The search took 5 runs at ff, 3 at ss and 1 at tt, which made ff the
longest corner. Run T took 71 minutes in all, over the specification's aim of 30.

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
