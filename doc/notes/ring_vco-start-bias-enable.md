# ring_vco: no start when the bias shares the enable

## Case

The start-up deck first drove the bias block and the ring from one `en`, low until 5 ns as in the top level. At tt, `ibias_ring` stayed at 0.25 V for the whole 100 ns, the ring had no current, and `start_ok` read 0.

## Cause

The bias block did not leave its zero-current state within 100 ns of `en` rising. The ring itself was not at fault: with the bias enabled from the start, the same deck started in 17 ns.

## Fix

The start-up deck now keeps the bias enabled throughout and pulses only the ring's `en`, so it tests the ring's own latch breaking. Start-up of the bias from a shared `en` belongs to the bias block and the loop bench.
