# Receiver: unsettled reference edges in the crc bench at ff

## Case
At ff (1.89 V, -40 C) the `crc` bench stopped with its reference edges of cycles 2 and 3 0.061 ps apart, against 0.01 ps allowed. At tt and ss the same cycles agreed to within 3 fs.

## Cause
The bench runs at a fixed 30 ps step, and at tt and ss every reference cycle had exactly the same time points (680 and 678). At ff the loads switch fast enough that ngspice's truncation check cut some steps, in some cycles and not in others (683 to 689 points a cycle), and the kicks changed which cycles were cut. Edge times then moved by up to 0.07 ps from cycle to cycle. A run of the ff deck without kicks repeated its edges from cycle 3 on, which showed that the circuit itself had settled.

## Fix
The bench sets `trtol=50`, which holds every step at 30 ps. A 300 ns run at ff then had 682 points in every cycle from the second on and edges equal to within 0.1 fs. The step at tt and ss was never cut, so their figures do not change. The accuracy of the receiver's own edge is set by the 30 ps step at every corner.
