# window_comparator: standard pfet input pair too weak

## Case
The first lower comparator was a StrongARM with a pfet_01v8 input pair (w=8, l=1). At tt, with the narrow tap at 0.795 V, `lo` never fell on the ramp and the `narrow_lo_v` measure failed.

## Cause
The pfet_01v8 threshold is close to 1 V at l=1, so with the gate at 0.8 to 0.87 V the pair carried well under 1 uA. The drains rose by about 0.3 V in the 10 ns evaluation phase and the latch never regenerated.

## Fix
The lower comparator uses pfet_01v8_lvt for its input pair (now w=8, l=2), which carries about 50 uA at the same bias. Note that pfet_01v8_lvt has no model bin below l=0.35.
