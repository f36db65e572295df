# ring_vco: band step too large with the bare node capacitance

## Case

With one 2 um by 2 um MIM plate (about 9 fF) as the bank unit and no fixed capacitance on the ring nodes, the vco bench at tt gave a step of 9.8 % between bands 14 and 15 at vtune = 0.875 V, against at most 7.5 %. The bank's total ratio was 2.4.

## Cause

The largest step of a binary bank is the unit over the node capacitance left at band 15. The transistors, wire and switch parasitics on a node came to about 80 fF, so the unit was 0.115 of it. A smaller unit is not possible, since the plate is already at the 2 um minimum.

## Fix

Each node carries a fixed 3.6 um by 3.6 um MIM plate (about 28 fF), which brings the unit to about 0.075 of the node capacitance. The bench then gave steps of 3.7 to 7.4 % at tt. The extra capacitance costs about 0.7 mW at 800 MHz, and it adds to the corner spread because MIM moves with the capacitor corner.
