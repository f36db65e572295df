# Receiver: first sizing failed at both temperature ends at 1.71 V

## Case
The first sizing used lvt input pairs of 8/0.5 (pmos) and 4/0.5 (nmos) in both branches, an lvt pmos tail of 20/0.5 and a standard nmos tail of 4/0.5. At tt the receiver bench gave edge shifts of 4.3 ps and 3.5 ps for common modes of 1.0 V and 0.8 V. At ff, 105 C, 1.71 V the shift at 0.8 V was -80 ps. At ss, -40 C, 1.71 V the shift at 1.0 V was 353 ps.

## Cause
At ff, 105 C the lvt pmos threshold is low (0.17 V at 0.35 um length, in a later operating-point check), so the pmos side is much stronger than the nmos side and the self-bias loop lifts vbias. At 0.8 V common mode an operating-point check gave vbias at 1.16 V and 0.28 V across the bias-branch pmos, below its 0.39 V saturation voltage, so the bias branch lost its gain. At ss, -40 C the same device type has a threshold near 0.63 V and only about 0.7 V between the 1.0 V common mode and the supply. The supply current fell from 36 uA at 0.8 V to 13 uA at 1.0 V and the amplifier slowed down.

## Fix
The pmos pair went to minimum length (0.35 um) and much larger width, the nmos side was made stronger and the tails were made small, which held vbias between 0.80 and 0.94 V at every corner and crossing. In an operating-point check at 1.71 V (tt, ss and ff, each at -40 C and 105 C) the final cell keeps every input device in saturation from 0.8 to 1.0 V common mode, with the least margin (31 mV) on the bias-branch pmos at ff, 105 C and 0.8 V.
