# phase_buffers: phase spacing under device mismatch

## Case
The first seeded mismatch run of the `ring` bench (`signoff sim signoff/traclk.toml ring --corner tt --samples 20 -j 1`, schematic) read a spacing error of 5.8 to 20.1 ps, with a mean of 12.7 ps and a sigma of 3.9 ps. Thirteen of the 20 samples exceeded the specification's 12 ps. The same deck without mismatch (run by hand with `MC_MM_SWITCH=0`, band 12 at 0.8215 V, 813 MHz) read 3.6 ps.

## Cause
The bench also times the ring nodes and the delay of each buffer, which parts the ring's share from the buffers':

| Figure, 20 samples | Least | Greatest | Mean |
|---|---|---|---|
| `spacing_error_ps`, at ck0 to ck7 | 5.8 | 20.1 | 12.7 |
| `ring_error_ps`, at r0 to r7 | 1.7 | 6.0 | 3.1 |
| `buffer_sigma_ps`, spread of the eight buffer delays | 2.6 | 6.5 | 4.7 |

The ring nodes kept their spacing within the phase spacing budget, while the buffers spread their delays by 4.7 ps (one sigma) against the 1.5 ps budgeted. In sample 2 the first inverter alone (ring node to its output) took 70.5 to 82.6 ps across the eight phases, and the output inverter added about 2 ps of spread. The ring node rises through mid-rail at about 6.3 mV/ps. The first inverter (0.84/0.15 um nfet, 2/0.15 um pfet) drove the output stage's 7 um of gate, so its output fell about 80 ps after its input had passed mid-rail, while the input was still rising. The edge was then set by the current of its small nfet, and that device's mismatch moved it almost in full.

## Fix
Each phase is now driven from the opposite ring node through three inverters, the first two of the same small size, so that every ring node still carries exactly one small inverter and the first inverter drives a load of its own size. The buffer delay fell from about 174 ps to 162 ps. The draws of the buffer devices differ between the two netlists, so only the statistics compare. The 20 samples at tt (`signoff sim signoff/traclk.toml ring --corner tt --samples 20 -j 1`, schematic) then read:

| Figure, 20 samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|
| `spacing_error_ps` | 4.2 | 15.0 | 6.8 | 2.5 |
| `ring_error_ps` | 1.7 | 6.0 | 3.2 | 1.0 |
| `buffer_sigma_ps` | 1.5 | 4.1 | 2.7 | 0.7 |

Sample 18 still misses at 15.0 ps (pair ck7-ck0, ck7 about 10 ps late), so the row is not met. The buffers' spread of 2.7 ps is still above the 1.5 ps budgeted. Larger devices in the first inverter would add load to every ring node and move the ring's range, and a differential first stage on each pair of opposite ring nodes would double the slope that it senses. Neither was tried.

## Second attempt
Each phase was then driven from its own ring node through four inverters, with a first nfet of 2.5/0.3 um (5.3 mV of threshold sigma, against 24 mV for the 0.84/0.15 um device). In run U (`bash .ci/run` on a clean clone, schematic) it met the row at 2.33 to 8.94 ps over the same 20 samples, with the eight buffer delays spread by 0.58 to 1.96 ps. It added 4.8 fF to each ring node, took 2.55 mW at tt in the vco bench and moved the vco bench's fmax at ss from 850.4 to 821.3 MHz. It was held back because the same run's lock search missed at ff (`doc/notes/loop-search-ff-repeatability.md`), and its branch was lost.

## Third attempt
The four-inverter buffers were rebuilt around the same first nfet, with the rest of the chain sized again. Every phase carries the same chain and the same load, with a copy of the divider's clock input on ck1 to ck7.

| Stage | pfet (um) | nfet (um) | Reason |
|---|---|---|---|
| first | 2/0.15 | 2.5/0.3 | The nfet's threshold sets where each phase switches on the ring node's slow edge (about 6 mV/ps). The pfet holds the duty cycle near 50 %. |
| second | 3/0.15 | 1/0.15 | |
| third | 2/0.15 | 1.5/0.3 | A short nfet of the same drive has 2.5 times the threshold sigma. |
| output | 5/0.15 | 1.5/0.15 | Drives 50 fF, the mux inverter and the divider clock input. |

The sizes were chosen on a scratch testbench (not kept) of 80 to 160 chains, each with its own mismatch draw, driven at tt by a recorded ring node waveform and loaded as a phase. There the chain spread its rising-edge delays by 1.32 ps (sigma) and loaded the ring node with 8.4 fF, against 2.38 ps and 3.6 fF for the three-inverter buffers. Most of that spread comes from the first stage, so the later stages were kept small for power. A first pfet of 0.42 to 0.7 um took 1.5 to 1.8 fF off the ring node at the same rising-edge spread, but moved the duty cycle to 64 to 71 % and spread the falling edges by 5.7 to 8.3 ps, against 2.6 ps with the 2 um pfet, so it was not used.

The 20 samples at tt (`signoff sim signoff/traclk.toml ring --corner tt --samples 20 -j 1`, schematic, with the bench of `doc/notes/phase_buffers-bench-cpu.md`) read:

| Figure, 20 samples | Least | Greatest | Mean | Sigma |
|---|---|---|---|---|
| `spacing_error_ps` | 1.77 | 7.92 | 4.81 | 1.57 |
| `ring_error_ps` | 1.58 | 5.85 | 3.15 | 0.97 |
| `buffer_sigma_ps` | 0.59 | 1.98 | 1.28 | 0.36 |

Every sample meets the row, the worst (sample 17) with 4.1 ps to spare. The mean buffer spread is inside the 1.5 ps budgeted, though 5 of the 20 samples exceed it. The vco bench (`signoff sim signoff/traclk.toml vco --corner tt`, `ss` and `ff`, schematic) reads:

| Figure | tt | ss | ff |
|---|---|---|---|
| `buffers_mw` | 2.07 | 1.90 | 2.26 |
| `fmax_mhz` | 1099.6 | 820.4 | 1559.8 |

The buffers take 0.07 mW more at tt than the 2 mW budgeted, and fmax at ss keeps 2.6 % above 800 MHz on the schematic. The loop bench was not run with these buffers, so the lock search at ff that held back the second attempt is still open.
