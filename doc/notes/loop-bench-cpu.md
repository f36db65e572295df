# loop: the bench over its CPU budget

## Case
The loop bench is budgeted 2,300 s of CPU a corner, and its chain (prelim, then the longer of the lock search and the feedback edge with the settling run, then the static phase error run) 1,800 s. Run W of the README (`bash .ci/run` on a clean clone of b9be647, N = 16, 10 ps step) printed `bench_cpu_s` 2,417, 2,643 and 2,391 s at tt, ss and ff, and its chain at ss came to 1,947 s.

## Where the time goes
Every run of the bench holds its 10 ps largest step from start to end. The cut decks below were copied from run W at ss and run alone (`ngspice -b` with `rusage all`, schematic):

| Deck | Time points | Rejected | Newton iterations a point | CPU | Device load |
|---|---|---|---|---|---|
| Settling run, first 300 ns | 30,020 | 2 | 2.6 | 62.1 s | 46.0 s |
| Same, window comparator stand-in | 30,020 | 2 | 2.6 | 34.3 s | 24.7 s |
| Step run, first 80 ns | 8,008 | 0 | 4.0 | 85.2 s | 60.1 s |
| Step run, to its first time points | 16 | 0 | | 21.7 s | |

Because no step is rejected or cut below 10 ps, the truncation check and `trtol` set nothing in these runs, and the CPU follows the number of device evaluations. A transistor run from a snapshot first spends about 22 s on its deck (16 s of subcircuit expansion and the operating point with the snapshot held). Writing the snapshot's `.ic` cards on one line in place of 102 lines changed that by under 1 s. Device bypass is off by default in ngspice 45. Turned on, it cut the device load of the settling run's first 200 ns by 10 % but added 4 % of Newton iterations, which is inside the spread of the machine, and it trades accuracy, so it is not used.

In the settling run the window comparator held almost half of the device load, although its outputs drive nothing in that deck. Its ladder, latches and sampling switches are evaluated at every point while they switch once a cycle.

## Changes
The settling run has the comparator's stand-in (`window_comparator_model`), which keeps the ladder's mid tap for the pump. In its place the receiver drives an 8 fF capacitor, which stands for the comparator's clock input. Without it the reference edge at the PFD came 17.3 ps early and its 10 to 90 % rise fell from 93.5 to 77.2 ps. With 8 fF it came 0.4 ps late with a rise of 94.8 ps (ss, first 120 ns). The pump's replica node loses the comparator's sampling load, which in lock draws no net charge. The static phase error run has every block on transistors, as before.

The settling run writes its waveforms (98 vectors at every point) to a binary raw file. As text they took 730 MB at ss, and the bench's Python took 13 s of CPU and 1.8 GB to read them, against 1.2 s and 0.35 GB for the raw file.

The step and static phase error runs start from a second snapshot of the lock search's point, taken 6 ns ahead of its last feedback edge, where they took one 2 ns after that edge and waited nearly a whole cycle for the next one. That leaves 1.9 ns beyond the reference's lead-in, the receiver's delay and the step run's 1 ns at ss. Both runs keep their 20 and 30 compared cycles and lose 12 ns (3 and 2 % of their points). The chained search points still start from the snapshot after the edge, so the search is unchanged.

The prelim no longer measures the pump's gain through the PFD in a run of its own. The model's fit (`block_fit`, unchanged) starts beside the prelim, and the settling plan takes the gain from the fit, whose run is the same deck. Should the fit fail, the prelim's own run is made instead. The model's step response then comes from that same fit. The pump gain run took 21.2 s at ss.

## Result
The runs below are `signoff sim signoff/traclk.toml loop --corner C` on the schematic, on a machine shared with other work. Run R1 is 8fb8690 (every change but the raw file), tt with ss and then ff, and run B reran b9be647 at ss beside R1's ff. Run R2 adds the raw file (the bench as committed) and ran at ss alone. It gave the same figures as R1. CPU is the bench's own `*_cpu_s` in seconds, "rest" is the bench's total less its parts (the model's fit and step response, the pump gain run where there is one, the settling run's short free run and the bench's Python), and the chain is prelim + the longer of (search) and (first search point + settling run) + static phase error run.

| Part | W tt | W ss | W ff | B ss | R1 tt | R1 ss | R1 ff | R2 ss |
|---|---|---|---|---|---|---|---|---|
| Prelim | 154 | 168 | 184 | 171 | 138 | 155 | 173 | 147 |
| Lock search | 264 | 132 | 143 | 153 | 227 | 117 | 149 | 111 |
| Its first point | 135 | 132 | 143 | 153 | 107 | 117 | 149 | 111 |
| Settling run | 520 | 851 | 432 | 716 | 303 | 503 | 304 | 460 |
| Step run | 551 | 524 | 585 | 453 | 453 | 369 | 552 | 357 |
| Static phase error run | 757 | 796 | 835 | 519 | 609 | 616 | 763 | 520 |
| Rest | 171 | 171 | 212 | 157 | 134 | 133 | 178 | 111 |
| `model_wall_s` | 172 | 177 | 228 | 111 | 119 | 113 | 162 | 104 |
| `bench_cpu_s` | 2,417 | 2,643 | 2,391 | 2,169 | 1,864 | 1,893 | 2,120 | 1,706 |
| Chain | 1,566 | 1,947 | 1,594 | 1,559 | 1,157 | 1,391 | 1,390 | 1,238 |

| Figure | W tt | W ss | W ff | B ss | R1 tt | R1 ss | R1 ff | R2 ss |
|---|---|---|---|---|---|---|---|---|
| `locked` | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| `phase_error_ps` | 8.51 | 6.14 | 2.26 | 6.14 | 8.11 | 6.29 | 2.35 | 6.29 |
| `spe_drift_ps` | -0.32 | 0.02 | 0.05 | 0.02 | -0.19 | 0.06 | 0.10 | 0.06 |
| `step_error_pct` | 4.5 | 4.4 | 2.8 | 4.4 | 4.5 | 4.4 | 2.8 | 4.4 |
| `power_mw` | 7.162 | 6.093 | 9.226 | 6.093 | 7.162 | 6.093 | 9.226 | 6.093 |
| `settle_cycles` | 116 | 187 | 97 | 187 | 116 | 187 | 97 | 187 |
| `lock_points` | 2 | 1 | 1 | 1 | 2 | 1 | 1 | 1 |
| `settle_phase_error_signed_ps` | 7.57 | 7.08 | -2.15 | 7.08 | 7.89 | 7.76 | -1.99 | 7.76 |

Run B gave W's figures exactly, but its parts read from 35 % less (static phase error run) to 16 % more (search) CPU than W's, so a single run's CPU moves by that much with the machine's load. The changed runs were therefore also measured in pairs, started together from the decks of runs B and R1 at ss and run alone (`ngspice -b`):

| Deck pair at ss | Before | After |
|---|---|---|
| Settling run, comparator on transistors against its stand-in, text output | 575.1 s | 412.9 s |
| Settling run with the stand-in, text against raw output | 412.9 s | 403.5 s |
| Step run, 401 ns from the snapshot after the edge against 389 ns from the one ahead of it | 304.2 s | 314.9 s |

The settling run takes 28 % less CPU with the comparator's stand-in, and the raw file saves 9 s of ngspice besides the bench's 12 s of Python. The step run's 3 % fewer points are inside the spread of a pair. Scaled from W's parts by these pairs and less the pump gain run, W's machine would give about 2,240, 2,360 and 2,240 s at tt, ss and ff, and a chain of about 1,700 s at ss. Scaled the same way from run B, ss gives about 1,930 s. The chain is inside its budget either way, but the total at ss is inside its 2,300 s only when the machine is less loaded than in W.

The settling run now ends 0.2 to 0.7 ps later than with the comparator on transistors, and the static phase error run starts from there. At tt the old run rose by 1.2 ps over its first ten cycles and still fell by 0.03 ps a cycle at its end, and the new one moved by under 0.4 ps and held 8.08 to 8.09 ps over its last eight cycles. The largest move of `phase_error_ps` is therefore at tt (0.40 ps), and every drift stays under 0.2 ps against the 2 ps allowed.
