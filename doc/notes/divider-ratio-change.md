# divider: a ratio change gives one irregular period

## Case
The divider bench first stepped through the ratios 8 to 31 in rising order, changing the
ratio bits at arbitrary points of the fb period. At tt and ss the period that held a change
was often neither the old nor the new ratio: 29 clocks between 15 and 17, 8 between 11 and
12, and 16 between 23 and 24. The next period was right every time. Skipping that period
and measuring the next kept every ratio at 800 MHz above 2 us of simulated time, over 4
minutes a corner at ff.

## Cause
Each 2/3 cell reads its ratio bit once a period, at a clock edge fixed by the mod pulse that
reaches it, and the cells read in turn over the last part of the period (bit 0 about
2 clocks before the fb edge, bit 1 about 4 to 7, bit 2 about 10 to 17, with ratio4 high).
The last cell of the chain (cell 3 with ratio4 high, cell 2 with ratio4 low) reads its bit
for the next period, 3 to 6 clocks before the fb edge. A change of several bits between
those edges mixes old and new bits in one period, and a change of ratio4 moves the end of
the chain within it. The chain itself divides correctly, and the same mixed periods came out
at both corners.

## Fix
The bench changes one bit at a time, in a Gray sequence from 16, and places each change
between the edge that reads that bit for the old period and the one that reads it for the
new one, at least 3 clocks from both at tt. Every fb period is then a whole period of one
ratio, and each ratio is measured on one period. The sweep takes 520 clocks (650 ns), and
the deck runs in 1 to 2.5 minutes a corner. Shifting every change by 2 clocks either way
still gave every ratio exactly at tt. In the loop, a write of the ratio register can give one
irregular feedback period (29 clocks between 15 and 17), which the lock detector must not
count as a loss of lock.
