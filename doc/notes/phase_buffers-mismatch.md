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
