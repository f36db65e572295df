# charge_pump: plain mirrors cannot hold the up/down match

## Case
Before the pump was built, two nfet_01v8 mirror outputs (1/2 and 2/4, 1.67 uA each) were swept together over drain voltage at tt. Their summed current rose 5.2 % from 0.4 to 1.3 V.

## Cause
The up source sees vdd - vctrl and the down sink sees vctrl, so over 0.45 to 1.30 V their output conductances move the two currents in opposite directions. A plain mirror on each side would give close to 10 % mismatch at the ends of the range.

## Fix
Both sides use resistor-biased wide-swing cascode mirrors. A res_high_po resistor in each reference branch (60 um on the NMOS side, 91 um on the PMOS side) sets about 0.2 V across the bottom devices, and since the reference current is proportional to vdd over a res_high_po resistance, that voltage tracks the supply and not the process. The output cascodes are sized for code 16 at the density of their references. The worst mismatch over 0.45 to 1.30 V is now 0.5 % at tt, 1.1 % at ss and 0.4 % at ff.
