# bias: slow start at ss, -40 C

## Case
With the bias bench judged by the time from en rising until both outputs stay within 2 %
of their final values, the slow-cold crossing (ss, 1.71 V, -40 C) gave 795 ns, against
640 ns, half of the 64 reference cycles that the logic waits before it enables the ring.
The three corners gave 483 ns (tt), 546 ns (ss) and 415 ns (ff).

## Cause
The beta multiplier is running about 100 ns after en rises, but the error amplifier output
(amp) starts from ground, where the disable clamp holds it, and must reach about 1.55 V to
turn the pass device on. Its one tail unit, a copy of the multiplier's diode, slews amp and
its 0.4 pF compensation capacitor at about 2.4 mV/ns at ss, -40 C, so the output currents
only appear 500 ns after en.

## Fix
A second tail unit doubles the slew. The start time is now 286 ns (tt), 329 ns (ss),
241 ns (ff), 467 ns at ss, -40 C and 207 ns at ff, 1.71 V, 105 C, with no overshoot of the
pump output at ff or at ss, -40 C. The larger tail current moves the amplifier's offset, and
both output currents fall by 0.2 to 0.4 % at every corner and crossing.
