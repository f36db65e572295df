# charge_pump: the lock bench against its CPU budget, and what its figures need

## Case
The budget gives the `pump` bench 400 s of CPU for three corners and 20 mismatch samples at tt. Run W of the README (`bash .ci/run` on a clean clone of commit b9be647) took 1,543 s: 99.6, 97.1 and 138.0 s at tt, ss and ff, and 55 to 76 s a sample (1,209 s). This follows `charge_pump-lock-bench-time.md` (KLU, no ring runs in a sample) and `charge_pump-lock-bench-accuracy.md` (reltol 1e-4, window a quarter period before an edge).

Every run below is on the schematic and used the run folders that `signoff sim` writes, with its `.spiceinit` (`set ngbehavior=hsa`). Without that file the same deck gives other charges (-0.135 against -0.101 fC at tt, mid), so a scratch run that leaves it out compares nothing.

## Where the time goes
A W sample runs four lock transients of 130 ns, each after a `reset` that re-parses the deck (about 1 s). A lock run takes about 2,100 accepted and 330 rejected time points and 8,400 Newton iterations (9,800 for the late run), at 1.1 to 1.3 ms an iteration. In each 20 ns cycle about 90 points fall in the nanosecond after the rising edges (pfd, pump switches), 50 after the falling edges and 170 at the 100 ps step limit in the quiet rest. In scratch runs at tt the held-off ring's buffers and mux loads took 25 % of a lock run and the ring itself another 20 %. The bias, pump bias lines and vbo move by microvolts from the first cycle, so the operating point is already the settled bias.

## Finding 1: reltol 1e-4 is not converged
The earlier note checked the step limit at reltol 1e-4 only. The reltol itself moves the net charge by far more (tt, charge of cycles 2, 3 and 4 in fC):

| Settings | 0.875 V | 0.55 V | late run |
|---|---|---|---|
| reltol 1e-4, step 100 ps (W) | -0.099 -0.102 -0.102 | -0.102 -0.104 -0.102 | 4.199 4.327 4.352 |
| 1e-4, 20 ps | -0.118 -0.120 -0.121 | | |
| 1e-5, 100 ps | -0.137 -0.140 -0.141 | -0.206 -0.208 -0.208 | 4.251 4.352 4.382 |
| 1e-5, 20 ps | -0.137 -0.140 -0.140 | | |
| 1e-6, 20 ps | -0.137 -0.140 -0.141 | -0.205 -0.207 -0.207 | 4.250 4.350 4.380 |
| gear, 1e-4, 100 ps | -0.053 -0.056 -0.056 | | |

ngspice takes a capacitor's truncation tolerance relative to its whole charge, and the 20 pF filter, the 5 pF vrep capacitor and the pump's large devices hold picocoulombs, so at 1e-4 the step is allowed to lose tenths of a femtocoulomb. At tt the static error at 0.55 V is 9.2 ps, not 4.7. The bench now runs at reltol 2e-5 with a 1 ns step limit, within 0.009 fC of 1e-5 on every run tried at tt and sample 16. Tried and dropped: trtol 1 at 1e-4 (as close, 7 % more iterations), trtol 2 and 3 (0.035 and 0.049 fC off), reltol 1.5e-5 (more iterations, no closer), 3e-5 and 5e-5 (0.05 and 0.1 fC off), gear (0.013 fC off at 1e-5 and a 500 ps limit), device bypass (30 % less CPU, 0.02 to 0.24 fC off, so it would not make the held-off ring or the bias cheap either), vntol 1e-5 with abstol 1e-11 (3 % fewer iterations). reltol 2e-5 takes about 12 % more iterations a nanosecond than W's settings, and each about 14 % more CPU (paired runs of the lock part of sample 3: 44.7 s against 54.1 s).

## Finding 2: what settles, and the windows it needs
Converged 12-cycle runs (reltol 1e-5) of the three corners and the 20 samples show one slow state: vrep's offset from vctrl, that is the replica buffer's loop. From the operating point it moves by 0.1 to 0.2 mV, within three cycles at 0.55 and 0.875 V and over six at 1.20 V, where the buffer is slower. The late run's charge rises for five cycles (seven at ss) as vctrl starts to ramp. Starting vrep from another run's end state does not help: the settled offset differs by point and by sample (1.58, 0.25 and -1.24 mV at tt; -3.29, -4.45 and -6.70 mV in sample 16), so a run started from another point's state starts further off than from its own operating point. Appending the late run to the mid run (a held run with the feedback moved) gives the same rise from the move (19.03 and 20.73 uA in its first two cycles, against 19.06 and 20.73 from an operating point), so it saves only an operating point. Alternating the feedback 0.2 ns late and early measures another quantity (18.1 uA, since each cycle starts from the last one's kick), so it was not used.

Largest error of the two-cycle mean from the settled runs, over the corners and samples, by cycles of settling:

| Run | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|
| 0.55 V | 0.37 ps (ss) | 0.21 ps | 0.15 ps | | |
| 0.875 V | 0.43 ps (ss) | 0.24 ps | 0.15 ps | | |
| 1.20 V | 1.38 ps (sample 3) | 0.92 ps | 0.49 ps | 0.31 ps (ss) | 0.25 ps |
| late run, gain at tt, ss and in the samples | -1.5 %, -5.1 %, -1.8 to -1.2 % | 0.0 %, -2.6 %, -0.2 to +0.1 % | +0.3 %, -1.2 %, +0.2 to +0.4 % | | |

W's four cycles after two left up to 0.74 ps at 1.20 V (sample 3), and its gain 0.6 % low at tt and 3.3 % at ss. The bench now settles 3, 3, 5 and 3 cycles and averages two, so its runs last 106, 106, 146 and 106 ns (464 ns against 520); with both runs' errors, each figure is within 0.26 ps of the settled one at reltol 1e-5. At single cycles reltol 2e-5 agrees within about 0.01 fC, so two cycles make the mean.

The gain itself depends on the delay: 0.05 ns late gives 24.2 uA (24.5 with a sink that stops vctrl from ramping) against 22.5 uA at 0.2 ns. The bench keeps 0.2 ns, so its implied errors are about 8 % larger than the small-delay gain would give.

## Finding 3: the ring started from the wrong vtune
The `.ic` that started the filter also held vtune at 0.875 V in every ring run's operating point, against the 1 ohm tune source (71 mA through it), so the ring started from the 0.875 V state and its frequency over cycles 6 to 9 was pulled towards it: 781.9 MHz at 0.804 V where it settles at 778.8. The gain came out 375.6 MHz/V against 407.1 settled over cycles 30 to 39; started at its own vtune it reads 406.2 (tt, band 12, 0.804 and 0.904 V). The filter is now held by a switch from a source (`vstart`, `shold`) that opens in the first picosecond, which leaves vtune to the tune source in mode 1 and lets each lock run set its point by an `alter`, so the four lock runs share one parse.

## Result
Paired runs, the W deck and the new one side by side on the same machine at the same time (`/usr/bin/time`, user plus system, of ngspice on each run folder; the machine was shared with other jobs, so single runs scatter by about 20 %), with the settled reference of finding 2:

| Run | Error before (ps) | Error after (ps) | Settled reference (ps) | Gain before, after (uA) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| tt | 4.65 | 9.18 | 9.17 | 21.98, 22.56 | 79.2 | 93.3 |
| ss | 10.76 | 13.02 | 12.82 | 18.10, 18.23 | 74.0 | 112.7 |
| ff | 3.68 | 2.74 | 2.86 | 27.78, 27.83 | 181.3 | 165.6 |
| sample 1 | 13.14 | 12.56 | 12.60 | 22.81, 22.93 | 46.0 | 53.8 |
| sample 2 | 17.35 | 16.65 | 16.65 | 21.31, 21.69 | 69.6 | 76.2 |
| sample 3 | 29.53 | 30.70 | 30.71 | 22.50, 22.51 | 84.4 | 91.0 |
| sample 4 | 13.48 | 15.11 | 15.09 | 22.52, 22.90 | 58.6 | 71.0 |
| sample 5 | 12.32 | 12.50 | 12.62 | 22.47, 22.72 | 52.4 | 68.6 |
| sample 6 | 6.40 | 3.53 | 3.44 | 22.29, 22.55 | 62.6 | 91.3 |
| sample 7 | 21.54 | 23.27 | 23.39 | 22.25, 22.42 | 61.1 | 81.5 |
| sample 8 | 11.30 | 12.03 | 12.19 | 22.94, 23.53 | 52.3 | 73.9 |
| sample 9 | 7.63 | 6.14 | 6.24 | 22.68, 22.95 | 51.9 | 65.5 |
| sample 10 | 10.84 | 10.32 | 10.47 | 22.19, 22.32 | 46.0 | 69.8 |
| sample 11 | 25.42 | 24.97 | 25.08 | 22.39, 22.40 | 63.6 | 73.9 |
| sample 12 | 26.04 | 25.28 | 25.35 | 22.15, 22.26 | 49.7 | 63.8 |
| sample 13 | 20.13 | 20.63 | 20.90 | 23.01, 23.17 | 46.9 | 68.9 |
| sample 14 | 8.75 | 4.81 | 4.87 | 23.27, 22.72 | 60.3 | 67.1 |
| sample 15 | 16.56 | 17.91 | 18.01 | 22.46, 22.40 | 48.7 | 72.4 |
| sample 16 | 29.61 | 29.52 | 29.85 | 20.99, 21.38 | 53.5 | 68.5 |
| sample 17 | 15.06 | 15.79 | 15.67 | 22.18, 22.22 | 56.8 | 97.7 |
| sample 18 | 13.71 | 13.90 | 13.91 | 22.31, 22.62 | 63.0 | 77.6 |
| sample 19 | 6.54 | 6.64 | 6.99 | 21.72, 21.71 | 51.6 | 66.2 |
| sample 20 | 5.26 | 6.08 | 5.86 | 23.87, 23.89 | 74.5 | 80.1 |
| in all | | | | | 1,488 | 1,850 |

| Corner | Spur before (dBc) | Spur after (dBc) | Gain before (MHz/V) | Gain after (MHz/V) | Largest ripple before, after (uV) |
|---|---|---|---|---|---|
| tt | -73.6 | -69.9 | 370.9 | 404.5 | 56.2, 79.1 |
| ss | -72.8 | -72.8 | 243.3 | 255.9 | 93.8, 89.9 |
| ff | -73.7 | -72.9 | 410.4 | 428.1 | 50.3, 52.8 |

Every figure now lies within 0.35 ps of the settled converged one (single points within 0.47 ps, sample 19, from the step control); W's were off by up to 4.5 ps (tt) and 3.9 ps (sample 14). The worst sample is 30.7 ps (sample 3) against the 40 ps row; W showed 29.6. The ripple moved with the step control (47.5 to 79.1 uV at tt, 0.55 V), which with the ring's gain raises the tt spur by 3.7 dB, still 30 dB inside the stretch row.

`signoff sim` around the whole bench gave 1,808 s for tt and the 20 samples (`-j 2`) and 108 and 170 s at ss and ff, 2,086 s in all, against 1,281, 63 and 124 s for W measured earlier on the same machine under another load. By deterministic counts, a sample now takes 37,950 iterations, 7,560 accepted and 2,800 rejected points, against 35,270, 8,700 and 1,380: the shorter runs did not pay for the finer step control.

## What is left
The bench is about a quarter over W and four to five times its budget, and no lever inside the deck takes it there without moving its figures by more than the 0.3 ps they are held to: the runs are as short as the buffer's settling lets them be, the step control is the cheapest converged one found, and the shared parse saves about 3 s a sample. The one large lever measured is the held-off ring's buffers and mux loads, which are not the filter's load and take a quarter of every lock run; a deck cannot leave them out of the lock runs only, since `.if` still stops ngspice 45 on the kit's parameters and there is no other conditional. It would need the bench split into a lock deck and a ring deck (a command bench), or a budget that pays for the samples at about 65 s each.
