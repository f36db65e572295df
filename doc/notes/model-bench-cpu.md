# model, vco and divider: benches over their CPU budgets

## Case
Run W of the README (`bash .ci/run` on a clean clone of commit b9be647) printed `bench_cpu_s` of 380, 370 and 443 s for the model bench at tt, ss and ff against 350 s, 182 s for the vco bench at ff against 150 s, and 259 s for the block decks at ff against 250 s, of which the divider deck took 86 s. The same benches run here at ff with `signoff sim` (schematic) took 432 s, 186 s and 81 s, one bench beside another.

## Where the CPU goes
Each ngspice run was repeated from its own deck with `rusage all` after every analysis, which gives time points, rejected points and Newton iterations.

| Part at ff, before | CPU (s) | What sets it |
|---|---|---|
| model: ring runs of the fit (54 runs) | 133 | Newton iterations at -40 C |
| model: pump gain, pfd, pump, filter | 36 | run length |
| model: `.noise` jitter estimate (ISF 52 s, ring 14 s, held node 9 s, rest 7 s) | 82 | points of the ISF runs |
| model: four ramps | 168 | time points at the ref and fb edges |
| model: Verilator and OpenVAF builds, step, ac, Python | 13 | |
| vco: 54 ring runs | 186 | Newton iterations at -40 C |
| divider: 800 MHz run, 1.6 GHz runs, 200 MHz run | 61, 9, 13 | Newton iterations at -40 C |

At -40 C the ring needs about ten Newton iterations a time point, and up to a fifth of its points are rejected, wherever the largest step is above about 28 ps. At 25 ps and below the same runs take five iterations a point with almost none rejected. The same deck (band 1 at mid control, ff) took 4.7 s at its bench step of 31.8 ps, 2.3 s at 28 ps and 2.3 s at 20 ps, against 1.8 s at 27 C and 31.8 ps. Deleting the stage latches in a scratch copy of the cell halved the iterations, and holding the bias gates or the bank's mid level changed nothing, so the cost is in the regenerative latches of the stages. The slow bands and the low end of the control range have periods up to 2.7 ns, so 50 steps a cycle put their step at 30 to 60 ps, inside the slow regime. The divider's 200 MHz run shows the same: at 500 ps it took 13 iterations a point with 658 of 3,497 points rejected.

A ramp takes about 60 time points a reference cycle, 50 of them within 1 ns of the ref and fb edges, where the modules close in on each rising edge to their 1 ps `edge_step`. The 2 ns largest step sets only about 8 of them, and a 4 ns step took 3 % of the points off, so the step size is not the lever.

## Fix
- Ring runs at -40 C in the vco bench and in the model's fit (`COLD_STEP` in `benches/vco.py` and `traclk/block_fit.py`) take the smaller of 50 steps a cycle and 25 ps. Runs at 27 and 105 C keep 50 steps a cycle, since there the finer step costs a third more and gains no iterations.
- The ramps approach each ref and fb edge to 5 ps (`RAMP_EDGE_STEP` in `traclk/model_loop.py`, passed to both modules' cards as `edge_step`). The step response, the loop bench's runs and every other model run keep 1 ps. Lock, band and the vctrl range of a ramp do not resolve a few ps of edge.
- The divider deck's 200 MHz run holds its largest step to 125 ps, where it was 500 ps. Its period read the same at every corner, and at tt the run took 4.7 s against 5.1 s.

No run is shorter, no criterion or tolerance changed, and `.noise` still runs without KLU.

## CPU before and after
Before is W for the totals and the runs above for the parts at ff. After is `signoff sim signoff/traclk.toml BENCH --corner C` on this branch, two benches at a time.

| Bench and part | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| model fit (`fit_cpu_s`) | 138.5 | 123.2 | 126.6 | 112.7 | 162.1 | 134.6 |
| model jitter estimate, ngspice | | 66 | | 60 | 82 | 76 |
| model ramps, four runs | | 121.5 | | 128.5 | 167.6 | 133.6 |
| model `bench_cpu_s` | 380 | 325 | 370 | 314 | 443 | 359 |
| vco `bench_cpu_s` | 112 | 102 | 116 | 102 | 182 | 125 |
| divider deck, user CPU | 62 | 68 | 56 | 67 | 86 (81 here) | 72.5 |

The vco bench at tt and ss runs the same decks as before and printed W's figures (`fmin_mhz` 377.81 and 274.57, `fmax_mhz` 1099.6 and 820.55, `overlap_pct` 81.129 and 75.702). The divider's tt and ss after figures came from two decks run side by side with other helpers' jobs, and the same two decks repeated with `rusage` gave 49 s and 57 s for an identical 800 MHz run (24,073 points either way), so the machine's load moves a deck's CPU by up to 15 %. The lever itself is read from the point counts.

## Figures
Every judged row holds. The vco figures at ff against a reference with every run held to 10 ps:

| Figure at ff | W | After | 10 ps reference |
|---|---|---|---|
| `fmin_mhz` | 547.78 | 547.90 | 548.37 |
| `fmax_mhz` | 1559.95 | 1560.0 | 1562.86 |
| `overlap_pct` | 85.343 | 85.343 | 85.307 |
| `step_max_pct` | 6.428 | 6.422 | 6.326 |
| `step_min_pct` | 2.870 | 2.879 | 2.887 |
| `f_vtune0_mhz` | 368.16 | 368.65 | 368.76 |
| `f_fixed_mhz` | 925.15 | 924.91 | 927.11 |
| `kvco_frac_per_v` | 0.5684 | 0.5677 | 0.5710 |
| `ring_mw` | 5.411 | 5.427 | 5.435 |
| `buffers_mw` | 2.256 | 2.263 | 2.263 |

`f_vtune0_mhz` moved by 0.13 %, towards the reference, and the rest by 0.03 % or less. Bands 8 and 15 keep their step, so `f_fixed_mhz` and `fmax_mhz` still read about 0.2 % below the reference, as they did in W.

| Model figure | tt W | tt after | ss W | ss after | ff W | ff after |
|---|---|---|---|---|---|---|
| `bw_min_mhz` | 1.806 | 1.8059 | 1.502 | 1.5017 | 2.730 | 2.7206 |
| `bw_max_mhz` | 2.554 | 2.5538 | 1.839 | 1.8389 | 2.974 | 3.0106 |
| `pm_min_deg` | 59.84 | 59.84 | 62.17 | 62.17 | 58.23 | 58.21 |
| `ramp_held` | 1 | 1 | 1 | 1 | 1 | 1 |
| `jitter_ps` | 3.928 | 3.928 | 4.203 | 4.203 | 3.482 | 3.464 |
| `drift_pct` | -2.49 | -2.60 | | 0.85 | -8.37 | -8.35 |

At tt and ss the loop figures are unchanged, since the bandwidth is taken at the corner's temperature, where the cold points of the temperature term do not enter. The -40 C points themselves moved (band 8 at vcenter, 657.89 to 658.58 MHz at tt), which moved the fitted drift at tt by 0.11 points. At ff every sweep point is at -40 C, and band 0 at the low end of the control range, where the N = 12 loop locks, moved most: its gain at lock rose from 434.8 to 442.4 MHz/V, which moved N = 12 from 2.955 to 3.011 MHz and made it `bw_max_mhz`. N = 15, the narrowest, fell from 2.730 to 2.721 MHz. The fit was repeated with every -40 C ring run held to 10 ps, as a reference:

| N at ff | W gain (MHz/V) | After | 10 ps | W bandwidth (MHz) | After | 10 ps |
|---|---|---|---|---|---|---|
| 12 | 434.82 | 442.41 | 443.35 | 2.9552 | 3.0106 | 3.0176 |
| 13 | 410.48 | 415.59 | 417.72 | 2.7805 | 2.8167 | 2.8319 |
| 14 | 404.62 | 405.45 | 408.23 | 2.7392 | 2.7451 | 2.7646 |
| 15 | 403.29 | 401.96 | 405.41 | 2.7299 | 2.7206 | 2.7448 |
| 16 | 437.35 | 436.80 | 439.59 | 2.9736 | 2.9696 | 2.9899 |

The new `bw_max_mhz` is within 0.2 % of the reference, where W's was 2 % low. Bands 1 and 2 still read their gain up to 0.9 % low at 25 ps, so `bw_min_mhz` at ff is 0.9 % below the reference (W's was 0.5 % below), and the reference's `pm_min_deg` is 58.25. Both stay far inside their rows (1.5 to 4 MHz, 50 degrees). The jitter estimate at ff follows the lock vtune at N = 16, 0.9231 V before and 0.9221 V after. Every ramp stayed held with the same band and lock time, its vctrl extremes moved by up to 1.6 mV (the pump pulse puts about 10 mV of ripple on vctrl, whose sampled extremes move with the time points), and its worst edge error by up to 1.9 ps.

## Open
The model bench at ff still reads 359 s against 350. Its remaining parts are the ramps (134 s), the fit (135 s) and the ISF runs (46 to 53 s at every corner), none of which has a lever left that keeps its run and its figures. The stage latches' slow convergence at -40 C belongs to `ring_vco` and would serve every transistor run of the ring at ff, including the loop bench's.
