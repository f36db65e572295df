# ring_vco: the kit ignores mult on its devices

## Case

The first ring was sized with `mult=` on the starving transistors, the reference mirrors and the band capacitors. It ran at about half the expected frequency, the floor mirror delivered 20 uA where 100 uA was intended, and the band bank changed the frequency by a factor of 1.9 where the capacitor ratio predicted more than 3.

## Cause

In the sky130A models installed here, `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8` (with their `_lvt` variants) and `sky130_fd_pr__cap_mim_m3_1` take `mult` as a parameter but use it only in the mismatch term. The inner device line carries no `m`, so every copy beyond the first is silently dropped. An operating point of a mirror with `mult=5` on the output device gave the same drain current as the diode.

## Fix

Wide transistors are drawn as one device of the full width, and matched copies and capacitor units are repeated as separate instances. Every other block that relies on `mult=` with a kit device has the same fault.
