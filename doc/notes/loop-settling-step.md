# loop: settling run read as unlocked at a 100 ps step

## Case
The first settling run, with the oscillator and divider as one phase integrator, used a
largest time step of 100 ps to save time. At tt it settled to a mean error of 12 ps, but
the feedback period still moved by up to 30 ps from cycle to cycle, so the lock test (every
period within 0.1 %, 20 ps) failed.

## Cause
The stand-in's feedback edge rises in about 50 ps, and with few points on it, linear
interpolation of the crossing put each edge tens of picoseconds off. The pump and filter
saw no such error, only the measurement did.

## Fix
The settling run uses the same 20 ps largest step as the transistor runs. The same deck
then gives periods within 0.1 ps of 20 ns over the last 20 cycles, a locked loop, and
8.5 ps of static phase error at tt. It costs about 7.5 minutes of CPU instead of 2.

A later 2 us run at tt with a 100 ps step, which took its feedback edges from the
integrator's phase node and so needed no interpolation of the edge, still wandered by up
to 46 ps from the 20 ps run and ended 6.5 ps away from it. The coarse step disturbs the
loop itself as well as the measurement, so the settling run keeps the 20 ps step.
