# control_logic: search kept band 1 where band 0 held vctrl

## Case
In the RTL testbench, with 800 MHz two band steps below band 0 at mid vctrl, the first search kept band 1. vctrl then settled at 0.49 V, below the 0.55 V drift tap, and `cal_fail` was set, although band 0 would have held vctrl at 0.61 V, inside the drift taps.

## Cause
The search moves by 4, 2 and 1 from band 8, so its fourth step always reads an odd band, and band 0 is reached only as the neighbour of the fifth step. The rule as first written kept the fourth step's band whenever neither band read inside the narrow window. When both read on the same side of the window, though, the fifth band lies nearer the target, so at the slow end the rule kept the worse band and lost one band of range. The same can happen wherever a band step is wider than the window.

## Fix
When neither band reads inside, the fifth band is kept if both read on the same side, and the fourth band otherwise. The testbench case "slowest band outside the window" keeps band 0 and locks, and the case below band 0 by three steps still sets `cal_fail`.
