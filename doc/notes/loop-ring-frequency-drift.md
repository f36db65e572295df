# loop: ring frequency drifting for hundreds of nanoseconds after a start

## Case
The first open-loop point of the lock search at tt (band 11, vctrl 0.9322 V) changed its
ck0 period from 1248.25 ps to 1247.79 ps between 20 and 100 ns, 370 ppm, with vtune steady
to 1 uV. Ring, buffers and bias alone at the same band and vtune for 400 ns gave the same
drift, 760 ppm from 20 to 360 ns, still 14 ppm per 20 ns at the end. A drift of that size
over the 400 ns of a transistor run moves the phase error by several picoseconds a cycle.

## Cause
The off units of the band bank float. The mean voltage of the plates of band 11's off
units rose from 0.31 V to 0.44 V over the 400 ns run, pumped by the switches' drain
diodes on each falling half, and their share of the node capacitance falls as they rise.
The bias lines (vbn, vbp, ibias_ring) settled within the first 20 ns. This is the ring's
floating-plate fault, which the ring cell still has in this tree.

## Fix
The loop bench no longer starts its transistor runs from a cold ring. The lock search
chains its points through snapshots of every node of the ring, buffers, divider, bias and
phase loads, and the step and static phase error runs start from the lock point's
snapshot (see `loop-lock-search.md`). The search also prints the change of frequency over
each point's window (`lock_drift_ppm`) and refuses a lock voltage where it exceeds 50 ppm.
The drift itself ends only when the off plates are held in the ring cell. In the final
bench run the lock point still moved +51.4 ppm over its window at tt (band 11) and
+230.9 ppm at ss (band 15, every unit off), so neither corner found a lock voltage, and
the static phase error run at ss ran from -6 ps to -76 ps in 20 cycles. At ff (band 3) it
moved +13.3 ppm.
