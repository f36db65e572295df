# divider: dynamic nodes leak at low clock rates

## Case
With minimum length (l=0.15) in all four cells, the divider divided correctly at 200 MHz at ff with 1.71 V and 105 C, but at a 100 MHz clock it gave a mean ratio of 10.67 for N = 16 and 23 for N = 31.

## Cause
Each TSPC flip-flop holds its state on floating nodes for half of its own clock period. The third and fourth cells run at a quarter and an eighth of the input rate, so at 100 MHz they hold for 20 to 40 ns, and the subthreshold leakage of short-channel devices at 105 C discharged those nodes within that time.

## Fix
The third and fourth cells and their output inverters use l=0.3, which cuts the leakage and adds node capacitance. These cells run at most at 400 MHz, so the longer devices cost no speed margin. The chain now divides correctly at 50 MHz at the same crossing, four times below the 200 MHz requirement.
