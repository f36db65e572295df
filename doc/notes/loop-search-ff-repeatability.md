# loop: the lock search at ff misses its tolerance on a repeatability of about 60 ppm

## Case
Run U (`bash .ci/run` on a clean clone of 66ab73b, the four-inverter phase buffers and the faster benches on the binary-bank schematic) gave `locked` = 0 at ff because the lock search found no point inside the 0.005 % tolerance. Its five points, every block on transistors with the filter floating:

| Point | vctrl (V) | Offset (ppm) | Uncertainty (ppm) | Drift over the window (ppm) |
|---|---|---|---|---|
| 0 | 0.921751 | +125.2 | 12.4 | +178.2 |
| 1 | 0.921185 | -235.7 | 25.9 | +4.3 |
| 2 | 0.921617 | -1.1 | 17.6 | -69.0 |
| 3 | 0.921748 | +62.8 | 23.8 | -25.2 |
| 4 | 0.921677 | +66.6 | 14.0 | -47.2 |

Point 2 met the offset bound (36.3 against 50 ppm) but drifted by 69 ppm, and points 3 and 4, 0.06 and 0.13 mV away, read 64 and 68 ppm higher. At tt and ss the same search read uncertainties of 0.3 to 9 ppm and found its point (tt at its fifth, ss at its third).

## Cause
The scatter is the simulator's, not the circuit's. At a 20 ps largest step the simulated period of the ring depends on where the time points fall on its edges, and at ff, where the edges are fastest, that dependence is large enough to swamp the tolerance. The truncation check adds to it at ff by cutting some steps in some cycles and not in others, so the time points fall differently from one cycle to the next.

The open-loop runs below were made at ff (band 3, vctrl 0.958418 V, from the operating point, without KLU) on the schematic with the main line's phase buffers, as scratch decks of `benches/loop.py` in the environment that `signoff sim signoff/traclk.toml loop --corner ff` sets:

| Largest step | Steps at the largest step | Period scatter from cycle to cycle (rms) | Offset over each divider cycle | CPU for 100 ns |
|---|---|---|---|---|
| 20 ps | 93.8 %, the shortest 2.5 ps | 0.73 ps | +203 to +260 ppm until 238 ns, then +233.0 ppm | 87 s |
| 10 ps | every step | 0.037 ps | +1198 to +1208 ppm | 109 s |
| 5 ps | every step | 0.012 ps | +1453 to +1455 ppm | 193 s |

The 20 ps run fell into a fixed pattern of steps 238 ns after its start, and from then on every divider cycle read +233.0 ppm. A search point restarts from a snapshot and lasts 80 ns, so it always measures the wandering part. At tt (band 11, 0.929408 V) the same 20 ps run kept 99.993 % of its steps at 20 ps, scattered 0.21 ps from cycle to cycle, and read +9.3 to +10.8 ppm over every divider cycle, which is why tt and ss searched cleanly.

These checks were made at ff from the snapshots of the search before the fix:

- Point 2 rerun from point 1's snapshot read -14.34 ppm, 16.07 ppm of uncertainty and -7.4 ppm of drift, the same as in the search. A point is repeatable, and its scatter follows the step sequence alone.
- The same rerun with every step held at 20 ps (`.options trtol=50`, as the `crc` bench does) kept 99.8 % of its steps at 20 ps but still read 12.0 ppm of uncertainty. The 20 ps step is too coarse at ff even without the cuts.
- The slow nodes do not move within a run. Over the 400 ns run at 20 ps the mean of the floor gate over each divider cycle stayed within 0.01 uV and vtune fell by 2.3 uV. In a 200 ns chained run at ss (10 ps) the means of the floor gate, `ibias_ring`, the bias mirror gate, `mid` and the hold lines stayed within 1 uV, and `vbp` and `vbn` within 7 uV. The bias starts from its operating point, since `bias_en` is high there, so the floor gate's slow start after `bias_en` never enters a loop run.
- The floor filter must stay in the snapshot. Its gate carries a ripple of about 20 uV peak to peak at the ring's frequency, kicked from `vbp` through the floor devices' gate capacitance. Left to the operating point, the gate starts at its mean rather than at the ripple's value of that instant, 9 uV lower, and keeps the difference for tens of microseconds. A chained point at ff (10 ps) started that way ran 7.4 ppm faster than the same point from the whole snapshot (-3.9 against -11.3 ppm).
- A restart that moves vctrl shifts vtune for a while, because the snapshot holds the V-to-I's nodes at the old voltage. After a 0.76 mV move at ss vtune started 18 uV low and came back within about 40 ns, some 8 ppm of frequency. A chained point at an unchanged vctrl at ff drifted by -6.5 ppm over its window. Both are well inside the drift bound.

The ring also runs 1,220 ppm slower at 20 ps than at 5 ps (D11), so a lock voltage holds only for runs at the step it was found with.

### Static phase error at ff
The static phase error run at ff alternates because of the same step sequence. No node of the loop has a period of two reference cycles. At 20 ps the reference edge, which comes from an ideal sine through the receiver, moved by up to 0.6 ps from one cycle to the next and the feedback period by up to 7 ps, while vctrl ahead of each reference edge moved by no more than 0.12 mV (about 1.3 ps of feedback period). At 10 ps every reference period was 20 ns to within 1 fs and the error moved smoothly. Static phase error runs at ff on the schematic (`--part spe`, each from the search and the settling run at its step):

| Largest step | Errors of cycles 1 to 8 (ps) | Feedback period less 20 ns | Mean of cycles 11 to 20 | Drift |
|---|---|---|---|---|
| 20 ps | -8.56, -0.78, -5.18, -3.47, +0.40, -5.15, -3.37, +0.65 | -5.03 to +7.16 ps | -1.73 ps | 1.38 ps |
| 10 ps | -0.67, -0.38, -0.03, -0.06, -0.23, -0.38, -0.50, -0.58 | within 0.4 ps | -0.86 ps | -0.45 ps |

The 20 ps row repeats run T's figures at ff. The behavioural settling run that the static phase error run starts from reads -5.14 ps at 20 ps and +0.03 ps at 10 ps.

## Fix
The transistor runs of the loop bench take a 10 ps largest step (`STEP` in `benches/loop.py`), which makes the simulator's scatter at ff small against the lock tolerance and the 2 ps drift rule. The tolerance, the drift bound and the window of each point are unchanged.

The search also starts closer. On the search branch its first guess was refined by at most two Newton steps on the ring alone (80 ns runs measured after 50 ns, since that deck settled for some 45 ns at ss when started by an enable pulse), because the prelim's line through 50 mV either side of mid vtune left the guess 235 ppm off at ff and 1,854 ppm off at ss. The ring alone reads 13 ppm faster than the whole open loop at ff and ss and 20 ppm faster at tt (160 to 200 ns runs at the voltages the search found, 10 ps). That is too close to the tolerance for it to stand in for the loop, whose points also give the snapshot that the transistor runs start from. In the main line the prelim's curve now starts its ring with an edge in flight and measures two points astride the expected lock voltage (`loop-ring-curve.md`), and its lock voltage is the first guess, with no Newton steps on the ring alone; the first point then lay within 150 ppm at every corner. The loop points run with `.options klu`, which gave the same figures to 0.001 ppm and 30 % less CPU at ff. The measurement code is in `traclk/lock_search.py` with its tests in `tests/test_lock_search.py`.

Searches before (20 ps, no refined guess) and after the fix on the search branch (10 ps, with the ring-alone guess), each from its own prelim at that step, schematic, in the environment of `signoff sim signoff/traclk.toml loop --corner C`. With the curve as the guess instead, the main line took 2, 1 and 1 points at tt, ss and ff (227, 123 and 130 s, four-inverter buffers).

| Corner | Step | Points | Lock vctrl (V) | Offset (ppm) | Uncertainty (ppm) | Drift (ppm) | Search CPU |
|---|---|---|---|---|---|---|---|
| tt | 20 ps | 1 | 0.929408 | +9.6 | 0.9 | -0.4 | 100 s |
| ss | 20 ps | 3 | 0.956298 | +5.6 | 2.3 | +5.1 | 258 s |
| ff | 20 ps | 5 | 0.957993 | +7.6 | 16.1 | -7.3 | 607 s |
| tt | 10 ps | 1 | 0.927130 | -22.0 | 0.0 | +1.0 | 148 s |
| ss | 10 ps | 1 | 0.953361 | -15.1 | 0.0 | -3.9 | 147 s |
| ff | 10 ps | 1 | 0.956099 | -13.6 | 0.0 | -0.3 | 169 s |

Before the fix, points 1, 3 and 4 of the ff search lay within 6 uV of each other and read +19.9, +7.6 and +11.8 ppm. At 10 ps the standard error of a point is below 0.05 ppm, though the mean over one divider cycle still spreads over 10 ppm at ff and 12 ppm at ss. The search CPU after the fix holds 50 to 54 s of runs on the ring alone.

The finer step costs CPU in every transistor run. At ff, from separate runs on a shared machine, without KLU except in the search:

| Run | 20 ps | 10 ps |
|---|---|---|
| Prelim | 95 s | 116 s |
| Search | 607 s | 169 s |
| Feedback edge | 54 s | 82 s |
| Settling run | 314 s | 494 s |
| Step run | 320 s | 481 s |
| Static phase error run | 337 s | 502 s |
| In all, without the model | 1,727 s | 1,844 s |
| Prelim, the longer of search and feedback edge with settling, static phase error | 1,039 s | 1,194 s |

Both stay within the loop bench's 2,300 s a corner and its chain's 1,800 s, and KLU in the step and static phase error runs would take back part of the rise. The settling, step and static phase error runs at 10 ps, each from the searched lock point and its own settling run, give these figures against run T's at 20 ps:

| Corner | Static phase error | Its drift | `step_error_pct` | Settling run, step run |
|---|---|---|---|---|
| tt | 9.23 ps (10.74) | -0.14 ps | 3.6 (3.6) | settled, passed |
| ss | 5.73 ps (5.41) | 0.07 ps | 4.1 (4.3) | settled, passed |
| ff | 0.86 ps (1.73) | -0.45 ps | 2.8 (2.7) | settled, passed |
