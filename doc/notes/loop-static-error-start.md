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
