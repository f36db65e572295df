# divider: first cell misses its swallow at high input rates

## Case
With the same sizes in all cells (w=1), every ratio passed at 1.6 GHz at ss, but at 2.0 GHz the odd ratios failed (31 divided by 32 and 15 by 16) while 12 still passed. The margin above 1.6 GHz was between 12 and 25 %.

## Cause
The odd ratios need the first cell to divide by 3 once per cycle. Its swallow flip-flop samples the mod input from the second cell one input period after the rising edge that clocks the second cell, so the path is the first cell's clock-to-output, its output inverter, the second cell's clock-to-output and its output inverter, plus the setup of a three-high nmos stack. Even ratios never exercise this path.

## Fix
The first two cells were widened (stage 1 and 2 nmos w=1.5, stage 3 w=1.5, output inverters n=1.5 and p=3). All ratios now pass at 2.0 GHz at ss and fail first at 2.2 GHz, so the margin above 1.6 GHz is at least 25 %. The bench checks only ratio 16 at 1.6 GHz, which does not swallow, so odd ratios at the fast end were run separately.
