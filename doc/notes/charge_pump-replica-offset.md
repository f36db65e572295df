# charge_pump: replica buffer offset at the ends of the control range

## Case
In lock at ss, the buffer left vrep 9.0 mV above vctrl at 0.52 V and 4.6 mV below it at 1.14 V (0.55 and 1.20 V scaled), and the charge sharing from psrc and nsrc moved the net charge per cycle by about 35 fF times that offset (`pump` bench, ss).

## Cause
The buffer was two five-transistor amplifiers in parallel, one with an nmos pair and one with a pmos pair. In unity gain each has a systematic offset set by the difference between its mirror diode voltage and the output, divided by a gain of a few hundred, and only one half works near each end of the range.

## Fix
The buffer is a folded cascode with both input pairs. Its current sources and cascodes are units of the pump arrays on the same bias lines (vbp, vcp, vbn and ibias): twelve-unit tails, sixteen-unit folded branches, and input pairs of 16/2 um (nmos) and 32/2 um (pmos) lvt devices. In lock at ss the offset is now 1.5, 0.0 and 1.5 mV. Most of what remains is the difference between the two dump currents divided by the buffer's transconductance, which is why the tails were doubled from the first folded version (2.5, 0.1 and 2.5 mV). The top sources are doubled during preset, with the tails, so that the buffer sources as much current as the two plain halves did and the preset time stays as it was (`preset_cap_us` 2.23 us at ss, 2.25 us before).
