# window_comparator: hold latch loads the comparator unequally

## Case
With the SR latches driven straight from the StrongARM outputs, the thresholds at tt moved in the direction of the held state: `narrow_lo_v` read 6.8 mV low and `narrow_hi_v` 6.2 mV high.

## Cause
The input capacitance of each latch gate depends on whether its output is about to switch (Miller effect), which depends on the state being held. The comparator output that must flip the latch therefore carried more load than the other one, which favours the previous decision.

## Fix
Each comparator output drives one minimum inverter, and the inverters drive the latch. Both inverters start every decision from the same reset state, so the comparator sees equal loads whatever state is held.
