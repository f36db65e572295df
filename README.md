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
model fitted to them (model). No layout is extracted yet. Only a `signoff run` whose last
line reads SIGNOFF PASS is signed off; run S ended in SIGNOFF FAIL only because the three
lock rows, newly missed, were not yet on the pending list, which now holds them, so
`make check` ends in SIGNOFF OPEN. Rows marked (project) are the project's own; the others
are the specification's.

| Row | Figure | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| `vco_low_end` | `vco.fmin_mhz` | at most 600 MHz | 385.3 | 279.3 | 560.2 | schematic |
| `vco_high_end` | `vco.fmax_mhz` | at least 800 MHz | 1143.2 | 850.8 | 1626.1 | schematic |
| `band_overlap` | `vco.overlap_pct` | at least 15 % | 80.4 | 75.0 | 84.8 | schematic |
| `lock_typical`, `lock_corners` | `loop.locked` | 1 | 0 | 0 | 0 | schematic, missed |
| `static_phase_error` | `loop.phase_error_ps` | at most 40 ps | not accepted (10.8) | not accepted (3.6) | not accepted (1.4) | schematic, missed |
| `power` | `loop.power_mw` | at most 20 mW, tt | 6.87 | 5.57 | 8.85 | schematic |
| `model_agreement` | `loop.step_error_pct` | at most 20 % | 15.4 | 16.1 | 14.5 | schematic and model |
| `bandwidth_low` | `model.bw_min_mhz` | at least 1.5 MHz | 2.36 | 2.13 | 3.57 | model |
| `bandwidth_high` | `model.bw_max_mhz` | at most 4 MHz | 2.87 | 2.58 | 3.94 | model |
| `phase_margin` | `model.pm_min_deg` | at least 50 deg | 61.3 | 63.1 | 58.5 | model |
| `jitter` | `model.jitter_ps`, an estimate from `.noise` and the ISF | at most 10 ps, tt | 3.45 | 3.91 | 3.21 | model and schematic |
| `temperature_ramp` | `model.ramp_held` | 1 | 1 | 1 | 1 | model, logic in the loop |
| `reference_spur` (stretch) | `pump.spur_dbc` | at most -40 dBc | -74.2 | -72.0 | -74.1 | schematic |
| `logic_reset` | `logic.unknown_outputs` | 0 | 0 | | | Icarus |
| `logic_failures`, `logic_cases` | `logic.failures`, `logic.cases` | 0, at least 6 | 0 of 18 | | | RTL around the model |
| `pump_static_error` (project) | `pump.phase_error_ps` | at most 40 ps | 4.7 | 11.0 | 3.6 | schematic |
| `pump_static_error_mismatch` (project) | the same, 20 samples | at most 40 ps, each | 5.2 to 30.1 | | | schematic |
| `receiver_duty` (project) | `receiver.duty_pct` | 45 to 55 % | 49.6 | 49.3 | 49.9 | schematic |
| `pfd_reset_short`, `pfd_reset_long` (project) | `pfd.reset_min_ps`, `reset_max_ps` | 150 to 250 ps | 187.4, 188.2 | 244.9, 245.8 | 154.8, 155.4 | schematic |
| `pfd_gain` (project) | `pfd.gain_ok` | 1 | 1 | 1 | 1 | schematic |
| `divider_ratios` (project) | `divider.wrong_ratios`, ratios 8 to 31 | 0 | 0 | 0 | 0 | schematic |
| `pump_current_match` (project) | `charge_pump.mismatch_pct` | at most 3 % | 1.08 | 1.29 | 1.12 | schematic |
| `pump_unit_current` (project) | `charge_pump.unit_ua` | 1.2 to 2.3 uA | 1.66 | 1.34 | 2.08 | schematic |
| `bias_start` (project) | `bias.start_ns` | at most 640 ns | 286 | 329 | 241 | schematic |
| `bias_start_temperature` (project) | the same at -40 and 105 C, 1.71 and 1.89 V | at most 640 ns | 243 to 356 | 308 to 467 | 190 to 268 | schematic |
| `comparator_thresholds` (project) | `window_comparator.threshold_error_mv` | at most 3 mV | 0.89 | 0.92 | 0.92 | schematic |
| `ring_start_up` (project) | `ring_start.start_ok`, four starts | 1 | 1 (15.8 ns) | 1 (21.1 ns) | 1 (14.0 ns) | schematic |

Other figures of run S: the largest and smallest band step at 0.875 V are 7.34 and 3.11 %
at tt, 8.15 and 3.30 % at ss and 6.55 and 2.94 % at ff, against 3.7 to 7.5 % in the plan.
Band 8 at 0.875 V runs at 670.8, 495.2 and 953.0 MHz, a fast-cold over slow-hot ratio of
1.92 against 1.8 in the plan. The ring takes 4.14, 3.17 and 5.42 mW and the buffers 1.63,
1.49 and 1.77 mW. The loop product (unit pump current x R1 x fractional gain) is 0.0148,
0.0124 and 0.0176, within 18 % of its mean. The jitter estimate at tt by source is 1.58 ps
for the ring devices, 2.49 ps for the ring's V-to-I and bias, 1.30 ps for R1, 1.01 ps for
R3, 0.66 ps for the pump and 0.29 ps for the receiver (`doc/phase_noise.png`). The thinnest
margins are the ff bandwidth (3.94 against 4 MHz) and the PFD's reset window (154.8 ps at
ff against 150 ps, 245.8 ps at ss against 250 ps).

The runs:

| Run | What | When |
|---|---|---|
| S | `bash .ci/run` (`make check`) on a clean clone of commit e52d7ee; every table figure above | 2026-12-21, 74 min on 8 cores |
| C | `bash .ci/run` on a clean clone of commit 563ee92, which adds the vco bench's longer time-out and the lock rows on the pending list: SIGNOFF OPEN, exit 0, the same figures as run S. Later commits change documents and fold the three copies of the ngspice runner into `traclk/ngspice.py`, checked by the tests and a run of each caller on a small deck, not by another CI run | 2026-12-21, 64 min on 8 cores |
| M | `signoff sim signoff/traclk.toml model --corner tt,ss,ff -j 3`, the same figures as run S, and the ramp table of `doc/control_logic.md` | 2026-12-21 |
| G | `signoff sim signoff/traclk.toml logic --corner tt`, the case table of `doc/control_logic.md` | 2026-12-21 |
| F | `make loop-full CORNER=tt`, the whole transistor loop at N = 16 for 2 us | 2026-12-20, first cells |

Run F was made on the first cells, before the V-to-I rework, the pump rework and the plate
holds. It locked with 20.4 ps of static phase error and 6.40 mW, and its phase error is
plotted in `doc/lock_transient.png` (made by `doc/plots/lock_transient.py` from the run's
`edges.txt`). It is kept as a record of the method and has not been repeated on these cells.

The lock rows are missed in run S for two reasons, found by reading the runs' edge files.
The step run's error lags the model's by up to 16 ps beyond the 100 ps margin at cycles 3 to
5 (6 ps at ff), because the model takes the pump gain from the pump's dc current while
through the PFD the pump delivers 16 to 17 % less charge for each picosecond of offset. The
static phase error run starts from the settling run's state and within 10 cycles moves by
13 ps at tt to its own equilibrium, where cycles 11 to 20 hold within 0.5 ps (+10.8 ps), so
the first ten cycles differ from the last ten by 5.25 ps against the 2 ps allowed. Every
other part of lock held at every corner. These rows were met under the first loop's method,
which the review of the first loop found unsound, and stand in `signoff/pending`.

### Not met or not built

Everything below stands in `signoff/pending`, which `make check` prints.

See `signoff/pending`.

## Tools

| Tool | Use |
|---|---|
| `signoff` | Sign-off of every row of the specification at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. |
| ngspice 45 | All circuit simulation, one thread a run, with d_cosim for the logic in the loop model |
| OpenVAF | Compiles the model's oscillator, divider and reference (`model/*.va`) to OSDI |
| Icarus Verilog 13 | The RTL testbench, the reset test and the d_cosim model of the logic |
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
| `make vco`, `make loop`, `make model CORNER=ss` | One bench at one corner through `signoff sim` |
| `make logic` | The logic bench |
| `make budget` | The model bench at tt and a plot of the phase noise estimate by source in `build/phase_noise.png` |
| `make loop-full CORNER=tt` | The whole transistor loop for 2 us, about an hour a corner, from `benches/loop_full.toml` |

`doc/phase_noise.png` was made by `doc/plots/phase_noise.py` from the `phase_noise.csv` of run M
at tt.

## Blocks

| Cell | Ports | Function |
|---|---|---|
| `receiver` | `inp inn out vdd vss` | Self-biased complementary amplifier and two inverters |
| `pfd` | `ref fb up upb dn dnb vdd vss` | Nine-NAND tri-state PFD, inverter delay in the reset path |
| `charge_pump` | `up upb dn dnb code4..code0 preset vmid ibias vctrl vrep vdd vss` | Current-steering pump, unit 1.67 uA, unity-gain replica buffer, preset to vmid |
| `loop_filter` | `vctrl vtune vss` | R1 18 kohm and C1 20 pF, C2 0.3 pF, R3 10 kohm and C3 0.2 pF |
| `ring_vco` | `vtune band3..band0 ibias en r0..r7 vdd vss` | Four-stage ring, V-to-I, 4-bit band bank (band 15 fastest) with off plates held at mid-supply |
| `phase_buffers` | `r0..r7 ck0..ck7 vdd vss` | Inverter chains with equal loads on every phase |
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
| `ring_start` | Ring start from both latched states, `en` high from power-up and after an enable pulse | `start_ok` |
| `loop` | The specification's two runs in place of the whole transistor loop, with the lock-voltage search and the step run (below) | `locked`, `phase_error_ps`, `power_mw`, `step_error_pct` |
| `model` | Fits the loop model to the cells at the corner, then the linear loop at N = 12 to 16, the temperature ramps with the logic in the loop and the jitter estimate | `bw_min_mhz`, `bw_max_mhz`, `pm_min_deg`, `ramp_held`, `jitter_ps` |
| `logic` | The reset test, the RTL testbench, the synthesis and 18 closed-loop cases of the logic around the model | `unknown_outputs`, `failures`, `cases` |
| `pump` | The PFD driving the pump in lock at vctrl of 0.55, 0.875 and 1.20 V (scaled with vdd), and 20 mismatch samples at tt | `phase_error_ps`, `spur_dbc` |
| `receiver`, `pfd`, `divider`, `charge_pump`, `bias`, `window_comparator` | One deck a block under `benches/blocks/` | the block rows of the table |

The loop bench starts every run at N = 16 from the preset band and code with the reference
as a 50 MHz sine of 400 mV peak differential at 0.9 V common mode through 50 ohm per side.
Static phase error is the size of the mean time from the reference's rising edge to the
feedback's at the PFD. It runs, in parallel and one thread each:

1. The lock-voltage search: open-loop runs of every block on transistors with the filter
   floating, chained from one to the next, until the ring runs at 800 MHz within 0.005 %
   and drifts by less than that over its window.
2. The settling run: 2.4 us from the preset with the first feedback edge 1 ns late, the ring,
   buffers and divider replaced by a phase integrator fitted to the ring measured in the same
   bench. The mean of its last 10 cycles must lie within 2 ps of the 10 before
   (`settle_drift_ps`).
3. The step run: 20 cycles on transistors from the searched lock voltage with the feedback
   1 ns late. Every feedback period must hold 16 ring cycles, the late edge must pump vctrl
   up and the early edges of the overshoot pump it down, and the error must stay within the
   model's envelope from the same start plus 100 ps. The same cycles give `step_error_pct`
   against the model (`model`'s `step_response`).
4. The static phase error run: 20 cycles on transistors from the settling run's final filter
   voltages and phase offset at the searched lock voltage. `phase_error_ps` is the size of
   the mean of cycles 11 to 20, accepted only when it is within 2 ps of the mean of cycles 1
   to 10 (`spe_drift_ps`). Its last ten cycles give `power_mw`.

`locked` is 1 only when the search found the lock voltage, the settling run locked (every
error of its last 20 cycles within 100 ps and every period within 0.1 %) and settled, the
static phase error run locked, and the step run passed.

## Run time

Wall and CPU times of run S, where every bench ran beside the others on 8 cores, so the
benches that start their own parallel runs loaded the machine to 10 to 18 threads at first:

| Bench | tt | ss | ff | Limit (`minutes`) |
|---|---|---|---|---|
| `loop`, wall | 69 min | 69 min | 72 min | 100 |
| `loop`, CPU of prelim, search, settling, step and static phase error runs | 302, 400, 1430, 1215, 1114 s | 242, 1202, 1468, 1110, 1090 s | 370, 852, 1448, 1249, 1156 s | |
| `model`, wall | 25 min | 24 min | 32 min | 45 |
| `vco`, wall | 15 min | 14 min | 26 min | 45 |
| `pump`, wall a run | 9 min | 8 min | 14 min | 30 |
| `logic`, wall | 9 min | | | 30 |
| block decks, wall | 2 to 6 min | 2 to 5 min | 2 to 6 min | 30 |

The loop bench's critical path is the settling run followed by the static phase error run,
about 2,500 s of CPU, which grew by about 40 % under the load of run S. Run S took 74 minutes
in all, over the specification's aim of 30. The transistor runs cost about 2.8 s of CPU a
nanosecond at 50 points a nanosecond under that load.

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
