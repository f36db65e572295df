# loop: transistor cycles started 0.2 % off frequency

## Case
The ten transistor cycles of the loop bench started from a vctrl taken from a linear fit of
the ring's frequency at two voltages, on a deck of ring, buffers and bias. Their error went
from +100 ps to -124 ps in ten cycles, and the project's own lock test was false on them.
The first open-loop point of the new search, at the old fit's voltage with every block on
transistors, ran 707 ppm fast at tt (band 11, 0.9154 V), 805 ppm at ss and 384 ppm at ff.

## Cause
The fit's deck is not the loop. The divider and the PFD's input load ck0 and fb, the filter
puts R3 and C3 in front of vtune, and the fit's two points lie 50 mV either side of mid
vtune, so its line misses the curve where the loop sits. A start in the loop from that
voltage also begins with the ring's slow nodes at their operating point, and these settle
over hundreds of nanoseconds (see `loop-ring-frequency-drift.md`).

## Fix
The lock voltage is found on the open loop itself: every block on transistors, the
reference held, the pump's switches tied off and the filter floating at the trial voltage.
Each point fits a line through the ck0 edges of whole divider cycles in the later half of
its window. The next vctrl is a Newton step towards the frequency that the ring would reach
if it drifted on as it did over the last window, with the slope from the latest point at
least 1 mV away, or from the gain measurement until there is one. A point is close
enough when its offset plus twice the standard error of its period is under 25 ppm, and
the lock voltage is valid when that bound and the change between the window's halves are
both within 50 ppm.

Every point after the first starts from a snapshot of the one before, taken 2 ns after a
feedback edge: the voltage of every node of the ring, buffers, divider, bias and phase
loads at one time point, set again by `.ic`. The step run and the static phase error run
start from the snapshot of the lock point, so they begin with the ring at the searched
frequency and the first feedback edge where the search predicts it. The search ends early
when a chained point still drifts by over 100 ppm.

Results of the final bench run (`python3 benches/loop.py` in the environment that
`signoff sim signoff/traclk.toml loop` sets, schematic):

| Corner | Points | Lock vctrl | Offset | Change over the window | Found | First step error | CPU |
|---|---|---|---|---|---|---|---|
| tt | 3 | 0.913202 V | -17.9 ppm | +51.4 ppm | no | 999.6 ps | 622 s |
| ss | 2 | 0.902547 V | +155.3 ppm | +230.9 ppm | no | 997.9 ps | 431 s |
| ff | 2 | 0.952791 V | +10.6 ppm | +13.3 ppm | yes | 999.4 ps | 482 s |

The search fails at tt and ss on the drift of the ring, not on its convergence (see
`loop-ring-frequency-drift.md`).
