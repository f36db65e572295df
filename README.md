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

Every figure is from the schematics with estimated wire loads, or from the loop model fitted
to them. No layout is extracted yet. The limits are the specification's, and project rows
say so. Only a `signoff run` whose last line reads SIGNOFF PASS is signed off. With the
parts of the table at the end of this section not built, `make check` ends in SIGNOFF OPEN
at best.

The figures of each row at each corner are in the report of run S (`build/signoff/traclk/report.json`).

The runs, all on 2026-12-21 with the sources of this commit, each corner's ngspice on one
thread and the corners side by side with other runs on 8 cores:

| Run | Command | Folder |
|---|---|---|
| L | `signoff sim signoff/traclk.toml loop --corner tt,ss,ff -j 3` | `/tmp/runs/s10/loop2` |
| M | `signoff sim signoff/traclk.toml model --corner tt,ss,ff -j 3` | `/tmp/runs/s10/model` |
| G | `signoff sim signoff/traclk.toml logic --corner tt` | `/tmp/runs/s10/logic` |
| B | `signoff sim signoff/traclk.toml BENCH --corner tt,ss,ff -j 1` for each block bench, `vco` and `ring_start` | `/tmp/runs/s10/BENCH` |
| F | `make loop-full CORNER=tt`, the whole transistor loop at N = 16 for 2 us, on 2026-12-20 | not rerun on these cells |

Run F was made on the first cells, before the V-to-I rework, the pump rework and the plate
holds. It locked with 20.4 ps of static phase error and 6.40 mW, and its phase error is
plotted in `doc/lock_transient.png` (made by `doc/plots/lock_transient.py` from the run's
`edges.txt`). It is kept as a record of the method and has not been repeated on these cells.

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

The loop bench's `minutes` is 100 and the model bench's 45.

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
