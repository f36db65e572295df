# ring_vco: fast-cold over slow-hot spread above 1.8

## Case

At band 8 and vtune = 0.875 V the vco bench gives 962 MHz at ff (1.89 V, -40 C) and 484 MHz at ss (1.71 V, 105 C), a spread of 1.99 against the planned limit of 1.8. The range rows still hold at every corner, with 576 MHz at the low end at ff and 854 MHz at the high end at ss.

## Cause

The ring current is a fraction of the supply over a res_high_po resistance, as the loop gain requires. The resistor alone moves the current by a factor of about 1.43 between the two corners (plus and minus 14 % sheet resistance and a temperature coefficient of 0.05 %/K). The MIM capacitance on the nodes, about half of the node capacitance at band 8, moves by a factor of about 1.45 for a 2 um plate between the low and high capacitor corners. The transistors add a little on top of that.

## Attempts

Halving the starving transistors, so that the frequency follows the current more closely, lowered the spread only to 1.89 and halved the frequency. A complementary V-to-I removed the temperature drift but did not change the spread. Replacing the fixed MIM plate on each node with transistor capacitance would lower the capacitor part, at the cost of power, and was not run.

## Status

The spread is listed as unmet against the plan. The range rows hold with about 4 % margin at the ff low end and 7 % at the ss high end on the schematic, which leaves no margin for the slower drawn ring at ss.
