# ring_vco: latch-up breaker too weak against the starved pull-up

## Case

Two breakers, each armed on stages 0 and 1 by a detector of both inputs low, left the ring latched at tt with `en` high from t = 0. The first was a 1 um nfet from `outp` to ground, which held r0 at 1.38 V. The second grounded the source of the outp half of the latch, so the 1.5 um latch nfet ran unstarved, and it held r0 at 1.51 V. Both must bring r0 below the next stage's threshold, near 0.8 V.

## Cause

In a latched state the starved inverter's pull-up, less the latch's pull-down, puts 0.46 to 1.11 mA into `outp` at 0.6 V. The figures below are from an operating point of the original ring with r0 held at 0.6 V and stage 0's inputs held low, on the schematic:

| Corner | vtune 0.875 V | vtune 1.3 V |
|---|---|---|
| tt | 0.70 mA | 0.87 mA |
| ss | 0.57 mA | 0.71 mA |
| ff | 0.89 mA | 1.11 mA |
| ss, -40 C | 0.46 mA | 0.58 mA |
| ff, 1.71 V, 105 C | 0.82 mA | 0.97 mA |

A 1 um nfet, or a 1.5 um nfet driven from an output that is itself at 1.72 V, gives well under this.

## Fix

The breaker is a 3 um nfet at full gate drive, and it grounds the internal pull-up node `topp` instead of `outp`, so the phases carry no extra drain. The matching dummy sits on `topn` of every stage.
