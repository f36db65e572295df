# charge_pump: up array gate switch too weak at ss, -40 C

## Case
At the slow-cold crossing (ss, 1.71 V, -40 C) the up current at vctrl = 0.45 V, the first segment of the bench, was 3.7 % below the down current, while the later segments were within 1.2 %.

## Cause
Each up bit's gate was connected to vbp through a single standard pfet (0.5/0.15). At slow-cold vbp is about 0.93 V, close to that device's threshold, so the gate of bit 4 was still 2 mV above vbp 2.9 us after power-up.

## Fix
An nfet_01v8 (0.5/0.15) was added in parallel, so each up gate switch is a transmission gate. Together with the 91 um PMOS reference resistor, slow-cold now gives 2.3 %.
