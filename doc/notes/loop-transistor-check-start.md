# loop: ten transistor cycles did not start in lock

## Case
The first runs of the ten transistor cycles were meant to start in lock with the feedback
100 ps late. At ss vctrl fell from 0.96 to 0.71 V before the first reference edge, and the
error reached 2.1 ns. At ff the divider gave a feedback edge 1 ns into the run, 8 oscillator
cycles after the start, and the run failed its count.

## Cause
Three parts of the loop have no defined state at the operating point. The PFD's latches
settled with DN set, and holding its outputs low by `.ic` only hid that until the first
time step. The TSPC divider has no reset, so its first period was short. The ring, enabled
5 ns into the run, slowed the first feedback periods while its bias lines recovered.

## Fix
The loop decks start the PFD idle by `.ic` on its set and output nodes, start every 2/3
cell of the divider idle as its own bench does, and run the ring from the first time point
with one edge in flight. The count is taken over the feedback periods from the first
reference edge on. At tt, ss and ff every period then holds 16 cycles and the first
comparison pumps vctrl up by 3.6 to 6.0 mV (run S of the README).
