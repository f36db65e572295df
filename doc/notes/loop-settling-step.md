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
