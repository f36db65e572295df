# Control logic

The control logic is synthesisable SystemVerilog under `rtl/`, one module a file, with
`traclk_logic` as its top. It runs from the receiver output `ref` at 50 MHz. It enables the
bias and the ring, presets the filter, searches the band with the loop closed, detects lock
and watches vctrl through the window comparators. A register block sets the division ratio,
the pump code and the search timing. Reset is asynchronous and active low (`reset_n`), and
every flop is reset, so every output has a known value from the moment `reset_n` falls.

| Module | Domain | Function |
|---|---|---|
| `traclk_logic` | both | Top: reset synchronisers, the crossings and the output gating of `locked` and `ref_lost` |
| `sequencer` | ref | Start-up, stall restarts, track and fail states, and the output flops of the analog controls |
| `band_search` | ref | Preset and settle timing of each step, the binary search and the drift-tap check |
| `lock_detector` | ref | Falling-edge capture of the feedback count, windows, lock and its loss |
| `drift_monitor` | ref | `drift_lo` and `drift_hi` in track mode |
| `register_block` | ref | Write synchroniser, registers and the read multiplexer |
| `feedback_counter` | fb | Gray count of feedback edges |
| `reference_watchdog` | fb | `ref_lost` after 64 feedback edges with no reference toggle |
| `reset_sync`, `bit_sync` | either | Reset release and two-flop synchroniser |
| `traclk_logic_cosim` | both | Wrapper for ngspice's d_cosim, not synthesised |

## Ports

| Port | Direction | Width | Function |
|---|---|---|---|
| `ref` | in | 1 | Reference clock from the receiver |
| `fb` | in | 1 | Divided clock |
| `lo`, `hi` | in | 1 each | Window comparators, clocked by `ref` |
| `reset_n` | in | 1 | Asynchronous reset, active low |
| `reg_write` | in | 1 | Write request |
| `reg_address` | in | 3 | Register address |
| `reg_write_data` | in | 8 | Write data |
| `reg_read_data` | out | 8 | Read data of `reg_address`, combinational |
| `bias_en`, `ring_en`, `preset`, `mode` | out | 1 each | Analog controls |
| `band` | out | 4 | Band code, 15 fastest |
| `code` | out | 5 | Pump current code (ICP) |
| `ratio` | out | 5 | Division ratio (NDIV) |
| `locked`, `cal_fail`, `ref_lost`, `drift_lo`, `drift_hi` | out | 1 each | Status |

`ref` is a keyword of SystemVerilog, so the port is written as the escaped identifier `\ref `.
Its name in a netlist is `ref`.

A write is taken on the rising edge of `reg_write` after a two-flop synchroniser, at the third
rising edge of `ref` after `reg_write` rises. Address and data must be held from the rising
edge of `reg_write` until it falls, and `reg_write` must stay high for at least three
reference cycles and low for three cycles between writes.

## Registers

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | `CTRL` | 0 enable, 1 start, 2 manual, 3 relock | 0 | Start-up and calibration control. Start is a strobe and reads 0. |
| 1 | `NDIV` | 4:0 | 16 | Division ratio. A value outside 12 to 16 is refused and the register keeps its value. |
| 2 | `ICP` | 4:0 | 16 | Pump current code. A write of `NDIV` leaves it unchanged, so write it equal to `NDIV`. |
| 3 | `BAND` | 3:0 | 8 | Manual band, and the result of the last search |
| 4 | `SETTLE` | 7:0 | 64 | Reference cycles from the release of preset to the comparator sample of each step |
| 5 | `STATUS` | 0 locked, 1 cal_fail, 2 ref_lost, 3 drift_lo, 4 drift_hi, 5 lock lost | | Read only. Bit 5 is sticky. |
| 6 | `STATE` | 2:0 state, 4:3 fail cause, 6:5 stall restarts | | Read only |
| 7 | | | | Reads 0 |

The fail cause is 1 when the kept band leaves vctrl outside the drift taps and 2 when the ring
stalled. The sticky bits (lock lost and `ref_lost`), `cal_fail`, the cause and the restart
count are cleared by a write of start and when enable is set from the idle state. A write of
`BAND` is applied at the next start.

## Sequence

To start the PLL, write `NDIV` and `ICP` with the same N, and then `CTRL` with enable set.

| State | Code | `bias_en` | `ring_en` | `preset` | `mode` | Leaves |
|---|---|---|---|---|---|---|
| Idle | 0 | 0 | 0 | 0 | 1 | to Bias when enable is set |
| Bias | 1 | 1 | 0 | 0 | 1 | to Preset after 64 cycles |
| Preset | 2 | 1 | 0 | 1 | 1 | to Search after 128 cycles |
| Search | 3 | 1 | 1 | per step | per step | to Track, or to Fail with cause 1 |
| Track | 4 | 1 | 1 | 0 | 0 | to Search on start, or on a loss of lock with relock set |
| Restart | 5 | 1 | 0 | 0 | 1 | to Search after 4 cycles |
| Fail | 6 | 1 | 1 | 0 | 0 | to Search on start |

Clearing enable returns to Idle from any state. The analog controls and `band` are driven
from flops of their own, one reference cycle after the state, so they never glitch. A new
search starts only on a write of start, after a loss of lock when relock is set, or after a
stall. The ring is enabled at the start of the first step, after the filter has been
preset for 128 cycles (2.56 us, against 2.2 us from a rail at the slow corner).

## Band search

Every step presets vctrl to the ladder's mid tap for 128 cycles with its band applied, releases
it with the loop closed, and reads the comparators in search mode, where they compare vrep with
mid plus and minus 80 mV. The comparators sample vrep `SETTLE` cycles after `preset` falls,
and the logic reads their answer on the following edge. A high `hi` means the band is too
slow, so the next step moves to a faster band.

The first step tries band 8 and the next three move by 4, 2 and 1, so the fourth step reads
an odd band. A fifth step tries the neighbour of the fourth step's band in the direction
read, never below 0 or above 15. Any step that reads inside the narrow window ends the search
with its band. When neither the fourth nor the fifth band reads inside, the fifth is kept if
both read on the same side of the window, since it is then the nearer one, and the fourth is
kept otherwise. The note `doc/notes/control_logic-search-slow-end.md` gives the reason. With
manual set, the search is skipped and `BAND` is applied.

The kept band is then preset once more in track mode (`mode` = 0), where the comparators read
the drift taps at 0.55 and 1.20 V. If either reads after `SETTLE` cycles, `cal_fail` is set
with cause 1, the band is held and `locked` is never asserted. Otherwise the logic enters
Track and writes the kept band to `BAND`.

## Lock detector

The feedback domain counts rising edges of `fb` in a 10-bit binary counter and holds its Gray
code in a flop of its own. The reference domain captures the Gray code on the falling edge of
`ref` through two flops, 10 ns from the feedback edge when the loop is in lock, and converts
it to binary.

In Track, windows of 128 reference cycles start when the state is entered. `locked` is
asserted at the end of a window when the last four windows each held 128 plus or minus 1
feedback edges and the four together held exactly 512. While `locked` is set, the difference
between the feedback and reference counts of each window is added to a balance that is never
restarted at a window, and `locked` clears when the balance reaches plus or minus 2. The
sticky lock-lost bit then records the loss, which also sets the bit when a stall or a cleared
enable ends tracking. The detector may assert `locked` again after a loss. The comparators
never clear `locked`.

## Stall restart

In Search and Track, 16 reference cycles with no change of the captured feedback count count
as a stall. The logic pulses `ring_en` low for 4 cycles and starts the search again, keeping
a manual band. On the fourth stall since enable was set or start written, it stops in Fail with `cal_fail` and
cause 2, having restarted the ring three times.

## Stopped reference

A flop on the falling edge of `ref` toggles every cycle. The feedback domain synchronises it
and counts feedback edges that pass with no change. At 64 it sets its own `ref_lost`, which
clears the `locked` output and sets the `ref_lost` output directly, since the reference-domain
logic has stopped with its clock. When the reference returns, the reference domain
synchronises the flag, keeps `ref_lost` set as a sticky bit, clears `locked` and records the
loss, and a search follows when relock is set.

## Drift monitor

In Track, `drift_lo` and `drift_hi` follow the comparators one cycle later, so they are set
while vrep is outside the drift taps. They change neither the band nor `locked`.

## Clock domain crossings

| From | To | Scheme |
|---|---|---|
| Feedback count | ref | Gray code, two flops on the falling edge |
| Reference toggle | fb | Two flops |
| Feedback-domain `ref_lost` | ref | Two flops, and output gating of `locked` and `ref_lost` |
| `reg_write` | ref | Two flops and an edge detector, address and data held while it is high |
| `reset_n` | ref, fb | Asserted at once, released after two edges of the domain's clock |

`lo` and `hi` come from latches clocked by `ref` and change 1 to 2 ns after its rising edge,
so they are sampled as synchronous inputs on the next rising edge.

## d_cosim model

`model/control_logic.spice` holds the subcircuit `control_logic`, which runs the RTL in Icarus
through d_cosim with `simulation="ivlng"`. Its ports are `ref fb lo hi reset_n reg_write
reg_address2..0 reg_write_data7..0 bias_en ring_en preset mode band3..band0 code4..code0
ratio4..ratio0 locked cal_fail ref_lost drift_lo drift_hi reg_read_data7..0 vdd vss`.
Inputs pass through adc_bridge at half of the parameter `vdd`, taken against `vss`, and
outputs through dac_bridge from 0 to `vdd` with 100 ps edges, referred to ground, so `vss`
must be the deck's ground. The RTL outputs change 300 ps after the clock edge.

d_cosim orders separate ports unreliably, so `traclk_logic_cosim` carries one 17-bit input
vector and one 31-bit output vector, most significant bit first in the bridge lists. The run
folder must hold `control_logic.vvp`, compiled there before ngspice starts
(`traclk.model_loop.compile_logic`). d_cosim sets every input to 0 before the first
time step, so `reset_n` falls at time zero whatever the deck drives.

## Verification

`python3 benches/logic.py` runs the reset test, the RTL testbench and the synthesis, then
the closed-loop cases around the loop model. It prints `unknown_outputs`, `rtl_failures`,
`rtl_cases`, `rtl_checks`, `cells` and `area_um2`, a line `case NAME: passed` or
`case NAME: failed (why)` for each closed-loop case with its figures, and then `failures`
and `cases` of the closed-loop cases. It exits non-zero when a tool is missing, a run fails
or times out, a result can't be read, or the RTL testbench reports a failure. A case that
can't run is printed as failed with its reason and also makes the exit non-zero.
`--case NAME` runs one closed-loop case and `--loop-only` skips the Icarus and Yosys steps.

The reset test (`tests/logic/reset_test.sv`) drives every input, asserts `reset_n` with `ref`
running and `fb` stopped, releases it, enables the logic through lock, reads every register
and resets again while running. It counts every output bit that is x or z at any output
change or clock edge from the first fall of `reset_n` on.

The RTL testbench (`tests/logic/logic_tb.sv`) closes the loop around a behavioural model: a
band ladder of 6.8 % steps with a fractional gain of 0.47 per volt, a vctrl that slews and
clamps at 0.45 and 1.30 V, comparators that resolve 1.5 ns after `ref`, and a feedback clock
that is a delayed copy of `ref` once settled and free-running otherwise.

| Case | Checks |
|---|---|
| Reset values and register writes | Every register's reset value, NDIV 11, 17 and 44 refused, 12 and 14 accepted, CTRL read-back |
| Start-up sequence | 64 cycles from `bias_en` to `preset`, 128 to `ring_en`, SETTLE 64 timing, lock after four windows at 0 ns, held 20 windows |
| Search over every band | 800 MHz at every band and halfway between two, vctrl within 80 mV of mid |
| Fastest and slowest band | Band 15 kept and locked, band 0 kept and locked with vctrl 0.26 V below mid |
| Calibration that cannot succeed | Target beyond band 15 and below band 0: `cal_fail`, cause 1, `locked` never set |
| Manual band | One preset, tracked between the drift taps, or `cal_fail` outside them |
| Feedback 1 ns late and early | Lock, held 20 windows |
| Loop 0.2 % and 0.5 % slow | `locked` never asserted in 40 windows |
| Loop 0.1 % fast after lock, count errors | Loss within 20 windows, two extra edges three windows apart lose lock, an extra and a missing edge keep it, no search without relock |
| Relock and start | A loss with relock starts a search, start clears the sticky bit |
| Drift flags | vctrl ramped past both drift taps while locked: flags set, `locked` and band kept |
| Dead ring and a ring latched once | Three `ring_en` pulses then `cal_fail` with cause 2, manual band kept, one restart then lock |
| Stopped reference | `ref_lost` 66 feedback edges after the stop (64 to 68 accepted), `locked` cleared while stopped, flags kept and a search on return |
| SETTLE 20, enable cleared | Step timing, return to idle |

## Closed-loop bench

Each case runs the RTL by d_cosim inside ngspice, in the loop model of `model/loop_model.spice`
(`model_loop`: PFD, pump, filter, window comparators, and the OpenVAF ring and divider). The
deck is written by `traclk.model_loop.logic_transient`. The rings are the fits that the model
bench made at the slow and fast corners, `tests/cases/model_fit_ss.json` (1.71 V, 105 C) and
`tests/cases/model_fit_ff.json` (1.89 V, -40 C), with their pump, PFD and filter values, and
each case runs at its fit's supply and temperature unless it ramps the `temp` node. The
reference is `model/reference_clock.va`, and the register bus is driven by pwl sources that
follow the write rules above. Between writes the bus addresses `STATE`, so `reg_read_data`
records the state, fail cause and restart count throughout the run. A run is trapezoidal with
a 1 ns largest step. An output that stays between a quarter and three quarters of vdd for
more than 2.5 ns counts as unknown and voids the run.

The bench acts on the loop only through the model's own inputs:

| Stimulus | How it is applied |
|---|---|
| Frequency error | The `detune` node of the ring, as a pwl source |
| Temperature | The `temp` node, in C |
| Feedback 1 ns late or early | A second reference source 1 ns later or earlier drives the PFD and comparators, while the logic keeps the first |
| Stopped reference | The reference is held low from a quarter period before a rising edge |
| Stalled ring | The ring's `en` is gated by a d_dff that a falling `ring_en` sets, so the ring gives no edge until the first restart |
| Dead ring | The ring's `en` is tied low |
| Open loop | `ICP` written to 0 |

A case that calibrates writes `NDIV` and `ICP` to N from 0.2 us and then `CTRL` with enable,
which starts the search at the reset values of `BAND` and `SETTLE`. The cases about lock
detection set the band found by `traclk.fit.search_band` by hand, which leaves out the
search and brings lock about 16 us sooner. Every locking case requires that `cal_fail` stays
clear, that `locked` rises and then stays set to the end of the run at least four windows
later with one band, that the band is the one `search_band` predicts on the fitted ring, that
vctrl over the last window lies between the drift taps, and that the last window holds the
reference count of feedback edges plus or minus one. Lock times are counted from the write
of enable.

The loop held slow at the top of band 15 is set up from the model pump's own limit. A dc
sweep of `model_pump` with up held on finds the vctrl at which its current falls to the
charge that the down reset pulse takes back (1.310 V on the ss fit), and `detune` puts the
ring's frequency there 0.2 % below the target. A loop that slips at its limit runs slower on
average than its top, because the PFD's up duty falls back after each slip, so that case
runs 0.43 % slow. A second case puts the top 0.05 % below the target, which is as close to
the hold boundary as the setup allows, and runs 0.25 % slow. Both move the frequency 2 us
after lock with `relock` clear, and require that `locked` never reads 1 for more than one
window of 128 reference cycles after the lock from before is lost.

| Case | Checks | Result |
|---|---|---|
| `lock_n12_ss` | Search and lock at N = 12 on the ss ring | passed: band 12, vctrl 0.774 V, lock at 25.81 us |
| `lock_n16_ss` | Search and lock at N = 16 on the ss ring | passed: band 15, vctrl 0.952 V, lock at 33.57 us |
| `lock_n12_ff` | Search and lock at N = 12 on the ff ring | passed: band 0, vctrl 0.661 V, lock at 37.45 us |
| `lock_n16_ff` | Search and lock at N = 16 on the ff ring | passed: band 4, vctrl 0.878 V, lock at 25.81 us |
| `cal_fail` | N = 16 on the ss ring detuned -10.68 %, so band 15 at the upper drift tap runs 5 % slow: `cal_fail` with cause 1, `locked` never set | passed: band 15, `cal_fail` at 23.33 us |
| `fastest_band` | N = 16 on the ss ring detuned +5.15 %, so that band 15 locks at mid vctrl and band 14 reads above the narrow window | passed: band 15, vctrl 0.831 V, lock at 33.57 us |
| `frequency_error` | ff ring, N = 16, locked, `ICP` written to 0 at 24 us and detune stepped to +0.5 % at 25 us: `locked` cleared, never set again, sticky lock-lost bit set | passed: lost after 2.64 windows, feedback 0.499 % fast |
| `reference_stop` | ss ring, N = 16, locked, reference stopped at 24 us: `ref_lost` after 64 to 68 feedback edges, `locked` cleared while stopped | passed: `ref_lost` after 67 edges |
| `aligned` | ss ring, N = 12, feedback on the logic's reference edge: lock held | passed: offset 0.006 ns, lock at 18.05 us |
| `fb_late_1ns` | The same with the feedback 1 ns late | passed: offset 1.006 ns, lock at 18.05 us |
| `fb_early_1ns` | The same with the feedback 1 ns early | passed: offset -0.994 ns, lock at 18.05 us |
| `stall_restart` | ss ring, N = 12, ring held off until the first `ring_en` pulse: one restart counted in `STATE`, then search and lock | passed: one restart, band 12, vctrl 0.774 V, lock at 26.21 us |
| `dead_ring` | ss ring, N = 12, ring never enabled: three `ring_en` pulses, then `cal_fail` with cause 2 and no further pulse | passed: `cal_fail` at 5.43 us |
| `slow_end` | ss ring, band 15 by hand, N = 16, top of the range 0.2 % below the target: lock from before lost, then `locked` never set for more than a window | passed: 0.43 % slow, lost 3.21 us after the move, then never set |
| `slow_end_edge` | The same with the top 0.05 % below the target | passed: 0.25 % slow, lost 5.77 us after the move, then never set |
| `drift_ramp` | ff ring, N = 16, `relock` set, search and lock at -40 C, detune ramped to -6.55 % and then the temperature to 105 C over 40 us, carrying vctrl past the upper drift tap: `drift_hi` raised during the ramp, lock and band kept | passed: band 4, flag 38.09 us into the ramp, vctrl up to 1.301 V |
| `ndiv_refused` | `NDIV` written 12, then 17 and 11: reads back 12, ratio output 12 throughout | passed |
| `manual_band_restart` | ss ring, N = 12, band 12 by hand, ring held off until the first `ring_en` pulse: band output 12 throughout, one restart, lock | passed: lock at 18.45 us |

The last two cases share one run. The results are from
the logic bench of runs W and Y of the README (`bash .ci/run` on clean clones), which read
the same figures, on the model fitted to the schematic cells at ss and ff in run M
(`tests/cases/model_fit_ss.json` and `model_fit_ff.json`). The bench runs three cases at a
time, each ngspice on one thread, and took 358 and 329 s of CPU in runs W and Y.

## Temperature ramp

The model bench's temperature ramp (`traclk.model_loop.ramp`, figure `model.ramp_held`) runs
the same deck on the corner's own fit, made by the same bench run. The logic searches and
locks with `temp` at one end of -40 and 105 C, and from 44 us the node ramps to the other
end over 100 us and is held there for 4 us, both ways at N = 12 and 16. `ramp_held` is 1
only when `locked` was set before the ramp and stayed set to the end, the band did not
change after lock, and vctrl stayed between 0.45 and 1.30 V times vdd/1.8 from the start of
the ramp. No drift flag was raised in any of these runs. The fitted drift is the ring's
frequency change from -40 to 105 C at the locked band and the vtune at lock.

| Corner | N | From | Band | vctrl over the ramp (V) | Fitted drift | Held |
|---|---|---|---|---|---|---|
| ss | 12 | -40 C | 12 | 0.821 to 0.840 | 0.10 % | 1 |
| ss | 12 | 105 C | 12 | 0.821 to 0.839 | 0.10 % | 1 |
| ss | 16 | -40 C | 15 | 1.012 to 1.058 | -1.29 % | 1 |
| ss | 16 | 105 C | 15 | 1.011 to 1.058 | -1.44 % | 1 |
| ff | 12 | -40 C | 0 | 0.691 to 0.769 | -4.11 % | 1 |
| ff | 12 | 105 C | 0 | 0.691 to 0.768 | -5.29 % | 1 |
| ff | 16 | -40 C | 4 | 0.921 to 1.147 | -7.70 % | 1 |
| ff | 16 | 105 C | 6 | 0.793 to 0.940 | -8.18 % | 1 |
| tt | 12 | -40 C | 6 | 0.897 to 0.955 | -2.48 % | 1 |
| tt | 12 | 105 C | 6 | 0.897 to 0.954 | -2.90 % | 1 |
| tt | 16 | -40 C | 12 | 0.836 to 0.901 | -2.91 % | 1 |
| tt | 16 | 105 C | 12 | 0.836 to 0.900 | -3.40 % | 1 |

The rows are from the model bench of run Y of the README (`bash .ci/run` on a clean clone
of commit 3b74619), on the model fitted to the schematic cells with the bank plates held.
The least margins to the control range were 0.345, 0.177 and 0.218 V at tt, ss and ff.

## Fault check

A copy of the RTL without the rule that four windows must sum to exactly 512 fails `slow_end`
and `slow_end_edge`, with `locked` set for 4 and 5 windows after the loss
(`python3 benches/logic.py --loop-only --case slow_end --case slow_end_edge` on the copy).

## Synthesis

The synthesis reads `rtl/` with `read_slang`, fails on a latch or a combinational loop before
mapping, maps to `sky130_fd_sc_hd` at `tt_025C_1v80` without the `lpflow` and probe cells,
and fails on any cell left unmapped.

| Figure | Value | Run |
|---|---|---|
| `unknown_outputs` | 0 | `python3 benches/logic.py`, Icarus 13 |
| `rtl_failures` of `rtl_cases` | 0 of 26 (154 checks) | same |
| `cells` | 826, of which 186 flip-flops | same, Yosys 0.69, tt library |
| `area_um2` | 8638 | same |
| Wrapper check | enable at 1 us, `ring_en` at 4.93 us, `locked` at 22.9 us | `tests/logic/control_logic_check.sp`, ngspice 45 |
