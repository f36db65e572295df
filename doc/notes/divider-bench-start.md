# divider: irregular first periods in the bench

## Case
The first divider bench measured the mean of fb periods 2 to 5 from the operating point and read 13.33 for N = 16 at ff and 24.33 for N = 31 at tt, although the chain divided correctly once settled.

## Cause
The chain has no reset. At the operating point the feedback loops inside the TSPC flip-flops settle at arbitrary levels, so the cells start out of step and the first two to four fb periods are short. A first attempt at initial conditions named the flip-flop ports instead of the nets of the cell, and ngspice ignored it with only a warning.

## Fix
The bench sets every cell to its idle state with .ic on the cell nets (qan, qbn and mon at vdd) and starts with the cell clock low. It skips the first fb period after the start and measures the next one. The maximum time step is 40 ps at 800 MHz and 20 ps at 1.6 GHz, because at 150 ps the interpolated fb crossings put an error of about 5 ps on each measured period. In the loop the irregular start only lasts a few reference cycles and is harmless.
