# charge_pump: steering below the cascodes borrows charge from the dump branch

## Case
The steering switches were moved to the rail side of the cascodes, with an output cascode on vctrl and a dump cascode on vrep on each side, so that no node would move between vrep and vctrl. The `pump` bench at ss then read +6.5 fC a cycle at all three control voltages, a static phase error of -280 ps.

## Cause
When the output switch opens, the output cascode keeps conducting until its source has risen to cut-off, and when it closes the switch must recharge that node from the shared node of the current source. The pmos cascode (64/2 um) carries several hundred femtofarads of gate capacitance on its source, so the recharge far exceeds the 5 fC of a pulse. The shared node droops and recovers over the cycle at the expense of the dump branch, so the output branch delivers the source node's swing on top of its pulse.

## Fix
The change was reverted. The switches stay on the vctrl side of the cascodes, and the replica node is held at vctrl by the buffer instead.
