# ring_vco: latch breaker trigger in a slow running ring

## Case
The breaker on stages 0 and 1 fires when both inputs of the stage stay low for longer than
an edge. In a running ring the two inputs overlap low during every transition, so the
trigger node `bothlow` rises a little on every cycle. The overlap is longest at band 0 with
vtune at 0, where the ring runs on its floor current alone, and at slow-cold. There the
peak was seen at 0.31 V, against 0.036 V at tt and band 15, and no bench printed it.

## Cause
The breaker's nfet (`xbreak`, 3/0.15 um) grounds `topp`, the pull-up node of one output. If
it conducts in a running ring it steals from that output's rising edge. Its onset, from a dc
sweep of the device with its drain at vdd - 0.1 V (scratch run, schematic models), is:

| Corner | 100 nA at | 1 uA at |
|---|---|---|
| tt, 27 C, 1.8 V | 0.45 V | 0.55 V |
| ss, 105 C, 1.71 V | 0.39 V | 0.51 V |
| ff, -40 C, 1.89 V | 0.50 V | 0.58 V |
| ss, -40 C, 1.71 V | 0.57 V | 0.65 V |
| ff, 105 C, 1.71 V | 0.31 V | 0.44 V |

A stage's starved pull-up carries about 100 uA on average in the same ring (tt and ss,
-40 C), so 1 uA is about 1 % of it.

## Fix
No change to the circuit. The `ring_start` bench now runs the ring with one edge in flight at
band 0 and prints the highest peak of `bothlow` on stages 0 and 1 from 10 to 40 ns
(`trigger_peak_v` at vtune 0, `trigger_peak_low_end_v` at 0.45 V, the low end of the control
range), and the row `ring_breaker_trigger` holds it below 0.35 V, under the 100 nA onset at
every sign-off corner. The figures, from `signoff sim signoff/traclk.toml ring_start` on the
schematic:

| Run | `trigger_peak_v` | `trigger_peak_low_end_v` |
|---|---|---|
| tt | 0.123 | 0.086 |
| ss | 0.118 | 0.094 |
| ff | 0.149 | 0.100 |
| ss, -40 C (`--corner ss --at temp=-40`) | 0.318 | 0.229 |

At slow-cold the peak stays 0.25 V below the breaker's 100 nA level there, and under the
row's bar as well, though that case is not a sign-off corner and the row does not judge it.
