# ring_vco: latched states with en high from power-up

## Case

The four pseudo-differential stages form one loop of eight inverters, r3, r0, r5, r2, r7, r4, r1, r6 and back to r3. Such a loop has two stable DC states with equal levels in each pair: state a (r0 = r4 = r2 = r6 high, the odd nodes low) and state b (the reverse). The first start-up deck began in state a and released `en` at 5 ns. With `en` high from t = 0 instead, the ring stayed in state a at tt (r0 = r4 = 1.71 V), and in state b (r0 = r4 = 0.03 V), and `start_ok` read 0. With an enable pulse, both states started at tt, in 17.5 ns (a) and 17.3 ns (b). The original ring was run at tt only.

## Cause

The latch, about a fifth of the inverter drive, cannot hold the outputs of a stage apart against two inverters that drive them to the same rail. A latch strong enough to do so must sink more than the inverter's starved pull-up, which is the same contest that the inverter has to win to flip the stage. A sweep of the latch width at tt (band 8, vtune 0.875 V, 20 fF on each node) showed this:

| Latch width | State a after 20 ns | Period from a running start |
|---|---|---|
| 1x (drawn) | latched, r0 = 1.71 V | 1.65 ns |
| 2x | latched, r0 = 1.60 V | 1.83 ns |
| 4x | latched, r0 = 1.31 V | 2.22 ns |
| 6x | starts | 2.75 ns |

A latch that breaks the states costs 40 % of the frequency, against 7 % of margin at the slow high end, so that option was dropped. The enable force (r0 low and r4 high) works only while `en` is low, so it cannot break a state that the ring enters with `en` already high. Its 0.42 um pfet also needs about 4.5 ns to lift r4 from ground to mid-supply at ss, 1.71 V, -40 C, so a 5 ns pulse only just breaks state b at that corner.

## Fix

Every stage carries a detector and a breaker. The detector is a ratioed NOR of the stage's two inputs: one minimum nfet on each input, and a long pfet load (0.42 um by 2 um) fed from the stage's `arm` port. Its output rises only when both inputs sit low for longer than an edge, which never happens in a running ring, since the two inputs of a stage are complementary. The output drives a 3 um nfet that grounds `topp`, the pull-up node of `outp`. The outp then falls through its own pfet and the latch, and the wave goes once round the loop until the other input of the stage rises and releases the breaker. The stage then flips with its bias intact, which gives the second edge of the differential mode.

The breaker is armed on stages 0 and 1 (`arm` to vdd) and disarmed on stages 2 and 3 (`arm` to vss), so every stage holds the same devices and every phase carries the same load. Stage 0 has both inputs low in state a, and stage 1 has them in state b. A 3 um nfet of the same size on `topn` (gate tied low) keeps both halves of each stage matched. The breaker does not touch the stage bias, and the enable force, the gated stage-0 bias and the known state while `en` is low are unchanged.

`ring_start` now runs four starts in one deck: each latched state with `en` high from t = 0 and with `en` released at 5 ns. Every phase carries 50 fF and a kit inverter. A start counts ten rising edges of r0 (each a fall below 30 % and a rise above 70 % of the supply) within 100 ns of t = 0 or of the enable edge. A start not seen in that window prints 1000 ns, and `start_ok` is 1 only when all four start. On the schematic:

| Start | tt | ss | ff | ss, -40 C | ff, 1.71 V, 105 C |
|---|---|---|---|---|---|
| state a, en high (`start_a_high_ns`) | 14.98 | 20.58 | 10.30 | 21.88 | 13.56 |
| state a, enable pulse (`start_a_pulse_ns`) | 17.50 | 23.36 | 12.24 | 30.06 | 13.88 |
| state b, en high (`start_b_high_ns`) | 15.50 | 21.32 | 10.68 | 22.66 | 12.74 |
| state b, enable pulse (`start_b_pulse_ns`) | 17.38 | 23.20 | 12.12 | 31.92 | 13.88 |
| `start_ok` | 1 | 1 | 1 | 1 | 1 |

With `en` high, own decks at ss, -40 C and at ff, 1.71 V, 105 C also started both states at band 15 with vtune 1.3 V and at band 0 with vtune 0 (the slowest, 54 ns at ss, -40 C). In the running ring the armed detector's output peaked at 0.36 V (band 0, vtune 0, ss, -40 C), below the breaker's threshold. At tt the phase spacing at band 8 and band 15 moved by less than 0.1 ps, and the ring's power at band 12 and vtune 0.875 V went from 3.725 to 3.750 mW.

The `vco` bench (`signoff sim signoff/traclk.toml vco --corner tt` and `--corner ss`, schematic) gave these figures after the change, against the figures before it:

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| `fmax_mhz` | 1156.8 | 1153.4 | 854.1 | 851.97 |
| `fmin_mhz` | 381.2 | 380.85 | 270.5 | 270.27 |
| `overlap_pct` | 81.2 | 81.13 | 76.7 | 76.60 |
| `ring_mw` at 800 MHz | | 3.837 | | 2.880 |
