# window_comparator: switches nearly off at mid-rail, slow corner

## Case
At ss, -40 C and 1.71 V, `narrow_hi_v` read 1.027 V against 0.907 V, which gave `threshold_error_mv` of 120.

## Cause
The tap select and the sampling switches were standard transmission gates (nfet_01v8 and pfet_01v8). Near 0.9 V at 1.71 V and -40 C both devices are close to off. The measured on-resistance was 10 kohm at 0.8 V, 30 kohm at 1.0 V and higher in between, so the 0.5 pF sampling nodes no longer followed vrep and the tap in the half period given to them.

## Fix
All tap select and sampling switches are nfet_01v8_lvt (w=1, l=0.15) and pfet_01v8_lvt (w=2, l=0.35). Their on-resistance at the same point is 0.7 to 0.9 kohm. The upper comparator's input pair had been changed to nfet_01v8_lvt (w=4, l=2) before the switches were found, which left the error unchanged. It was kept for the extra overdrive at 0.9 V in this corner.
