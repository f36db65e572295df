# Receiver: mult= on kit devices is ignored

## Case
The receiver's wide input devices were first written as 9 um fingers with `mult=` (for example `w=9 l=0.35 mult=36`). At tt the amplifier delay fell from 828 ps to 499 ps and the slow-cold common-mode slope rose from 0.22 to 0.89 ps/mV, against the same sizes written as one wide device.

## Cause
The kit's device subcircuits (sky130_fd_pr__nfet_01v8, pfet_01v8, their lvt variants) accept a `mult` parameter but use it only in the mismatch expressions. It never reaches the BSIM4 instance, so ngspice simulates a single finger. An operating-point check at tt with the gate at 1.0 V gave 0.76 mA for `w=9 mult=4`, 3.04 mA for `w=36` and 3.02 mA for `w=9 m=4`.

## Fix
Wide devices are written with their total width and a finger count, `w=324 nf=36`, which the model reads as 36 fingers of 9 um (1.73 mA for `w=36 nf=4` against 1.74 mA for `w=36`, pfet_01v8_lvt at tt). Junction areas and perimeters are those of the fingered device, with shared drains. Every other block that uses `mult=` on a kit device has the same fault.
