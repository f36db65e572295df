# charge_pump: vrep collapses during one-sided steering

## Case
With one source steered to vctrl and the other to vrep, the buffer must carry the whole pump current (26.7 uA at code 16) into or out of vrep. The first buffer had 5 uA tails and about 1 pF on vrep. Held one-sided for 1 us, vrep moved by 1.1 to 1.3 V at every corner. With the final 10 uA tails and 1 pF, vrep still moved by 220 to 340 mV in the first 20 ns.

## Cause
A single-stage buffer can deliver no more than its tail currents, so on a long up or down pulse vrep is held only by its own capacitance. The window comparators read vrep, and the source that returns from vrep to vctrl at the end of the pulse carries that step onto the filter.

## Fix
The tails are 10 uA each (six units) and vrep carries 5 pF of MIM. The first 20 ns of one-sided steering now move vrep by 72 to 108 mV over tt, ss and ff. Longer one-sided pulses, which occur only while the loop acquires, still pull vrep towards a rail, so the comparators should be read only after the loop has settled.

The folded-cascode buffer that later replaced the two halves (charge_pump-replica-offset.md) keeps the 5 pF and has twelve-unit tails. The bench reads 66, 81 and 97 mV of sag at ss, tt and ff.
