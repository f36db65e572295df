# bias: standard pfet mirror cannot carry 10 uA

## Case
The first bias used pfet_01v8 (w=4, l=2) for the beta-multiplier mirror, the error amplifier and the output mirror. At tt both outputs gave 8 uA instead of 10 and 20 uA, and the output mirror gate sat at 0.44 V, so the pass device ran with almost no drain-source voltage.

## Cause
Two faults stacked. The standard pfet_01v8 has a threshold of about 1.0 V at l=1 to 2 (0.69 V at l=0.15), so a 4/2 device needs a gate drive near 1.4 V for 10 uA. The 2x ring output was also written with `mult=`, which the kit ignores for drive (see the receiver note on mult).

## Fix
Every analog PMOS in the bias is pfet_01v8_lvt (threshold 0.43 V at tt, l=2), and the mirror ratios are made by repeated instances. The standard pfet is kept only for the logic and clamp devices.
