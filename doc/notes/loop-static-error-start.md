# loop: static phase error run moving away from the settling run's offset

## Case
The static phase error run starts every block on transistors from the settling run's last
filter voltages, moved to the searched lock voltage, and from its last phase offset. With
the pump and ring cells as they were before their latest changes (part runs of the loop
bench, schematic), the first comparison at tt read 8.2 ps against the settling run's
8.6 ps, but the error rose to 22.8 ps by the sixth cycle and held 21.2 to 20.9 ps from the
eleventh on. The mean of cycles 11 to 20 (21.1 ps) differed from that of cycles 1 to 10 by
3.0 ps, over the 2 ps that the figure is accepted with. At ff the run went from 7.0 ps to
15.2 ps within five cycles, and its drift was 1.95 ps.

In the final bench run with the current cells the tt run went from -2.7 ps up to +3.7 ps
and down to -5.6 ps (drift -3.4 ps, not accepted), and the ff run wandered between -15 ps
and -5 ps (drift -1.5 ps, accepted at 11.3 ps).

## Cause
The transistor loop settles at a different offset from the settling run, about 12 ps
later at tt and 8 ps later at ff with the earlier cells, and moves there within the first
ten cycles. The two runs differ only in the ring, buffers and divider, which the settling
run replaces with one behavioural phase integrator whose feedback edge is a tanh of its
phase. Which part of that difference moves the offset was not isolated. With the current
cells the ring's own drift adds to it (`loop-ring-frequency-drift.md`): at tt the lock
point still moved 51 ppm over its window.

## Fix
None in the bench. The run keeps the start that the specification's two runs call for,
prints `spe_drift_ps` and the signed mean of cycles 11 to 20, and prints
`phase_error_ps = nan` with the reason when the drift is over 2 ps, so the static phase
error row fails rather than show a figure that the start still moves.

## Second look, with the settling run from the preset
The settling run now starts from the preset on the ring's measured curve, and the static
phase error run lasts 30 cycles and carries the settling run's pump and bias state. At ss
(`signoff sim signoff/traclk.toml loop --corner ss`, schematic, 20 ps step, three-inverter
buffers) its error still fell from +4.7 ps to -2.4 ps within seven cycles and rose to
+6.6 ps by cycle 30, a drift of 3.96 ps. Two causes were found, one after the other.

- The settling run's stand-in oscillator has no bias input, so the ring's bias line sat at
  the rail (1.71 V against 1.128 V with the ring) and the bias state carried from it was
  wrong. A copy of the ring's dc bias load (its input diode and resistor) now sits beside
  the stand-in. This alone left the figures unchanged, since the bias was not what moved
  the loop.
- The curve's lock voltage lay in a 0.22 V gap between the points at 0.88 and 1.10 V, and
  linear interpolation across the curve's bend put it 2,600 ppm (7 mV) off the transistor
  ring's. The run then moved the filter by 7 mV from the settling run's state but left the
  pump's replica buffer where it was, and the replica node took some ten cycles to follow.
  With two curve points astride the expected lock voltage the first search point lands
  within about 150 ppm, the move is under 0.3 mV, and the same run went from +5.0 ps
  smoothly to +3.3 ps with a drift of -0.08 ps.

With the four-inverter buffers and the 10 ps step the run read a drift of -0.31, 0.02 and
0.05 ps at tt, ss and ff (the same bench at each corner, schematic). A smaller part of the
settling run's offset still differs from the transistor loop's (7.5 against 8.5 ps at tt),
since the stand-in replaces the ring, buffers and divider.
