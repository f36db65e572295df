# layout: the extracted ring misses 800 MHz at ss

## Case

With the layout of ring_vco drawn, matched and extracted (capacitance only), ring_range (band 15 at the high drift tap, loaded by phase_buffers and fed by bias) gave 644 MHz at ss against the row's 800 MHz. It gave 834 MHz at tt and 1088 MHz at ff. The schematic, with its 16 fF estimate on each ring node, gave 937 MHz at ss and 1208 MHz at tt, so the drawn ring runs at 0.69 of it.

| Net | Extracted (fF) | Schematic estimate (fF) |
|---|---|---|
| r0 .. r7, each | 54 to 59, of which 17.4 to its bank's plates and 3 to 4 to the complementary node | 16 |
| plate of unit 1 | 4.6, of which 1.5 to the node | 1.23 |
| plate of unit 15 | 3.4 to 3.6, of which 0.7 to 0.8 to the node | 1.02 |

The vco bench at ss, on the extracted ring, took about 1.7 minutes a point and was stopped at its 45-minute limit after 30 of its 54 points, so its minutes were raised to 120. The points it finished, with two more decks on the same netlist, give band 0 at 199.6 and 267.2 MHz and band 15 at 494.1 and 644.3 MHz at the drift taps, 0.84 and 0.69 of the schematic, with steps of 6.1 to 6.4 % and an overlap of 81 % over bands 0 to 6.

## Cause

The floorplan's estimate missed two things. Every node runs 80 um of hop and feed, 70 um of strap along its bank and about 30 um inside its stage, so its wire to ground is near 18 fF where 10 fF was estimated. Magic also counts metal 4 over metal 3 inside each MIM as wiring between the plates, about 0.084 fF/um2, and each plate carries its bottom plate's fringe, via stack, switch drain and resistor end, 3.4 to 4.6 fF in all. An off unit then keeps about 2.5 fF in circuit against about 1.3 fF on the schematic, which adds some 20 fF to every node at band 15. The bank is 75 um long because Magic keeps a MIM 1.34 um from any other plate's metal 3, which sets a 5 um unit pitch.

Two runs of the same ss deck on edited copies of the extracted netlist split the loss. With every plate's capacitance to nets other than its node taken out, the ring gave 806 MHz; with every ring node's wiring taken out except its coupling to the plates, it gave 894 MHz. At band 15 a node carries about 136 fF, of which some 27 fF is the off units' plates and some 38 fF the node's own wire.

## Fix

Not yet made. The band plan has to be set against the extracted loads in the table, since no arrangement of this bank gets near the schematic's. A more compact layout, with each bank's units in two tiers so that its strap is 40 um and its feed about 10 um, would take about 6 fF off each node, some 3 % of fmax. The row stays open.

Neither the drawing nor the graded bank that it draws is in the cells yet: both wait for the band plan against these loads, with the simulation time of `ring_vco-bank-simulation-time.md` in view.
