# phase_buffers: spacing measured before the ring had settled

## Case
The first version of the `ring` bench measured 16 cycles after skipping 4 from the operating point. In sample 2 at tt the deviations of single pairs drifted by up to 1.4 ps across those cycles (`cycle_spread_ps`), and the worst cycle was the first or the last. A run of 45 cycles of the same sample showed pair ck1-ck2 moving from -17.8 to -16.4 ps over the first 12 measured cycles and then holding within 0.1 ps.

## Cause
The ring starts from its operating point with one edge in flight, and the spacing takes about 12 cycles (15 ns) to settle. Earlier analyses in the same ngspice session had no effect, as a run preceded by the search runs gave the same deviations to 0.01 ps as a fresh one.

## Fix
The bench skips 16 cycles before the 16 that it measures. The cycle-to-cycle spread then read 0.11 to 0.16 ps in all 20 samples. The bench prints `cycle_spread_ps` so that a run that has not settled can be seen.
