# pfd: short pulses lose width

## Case
The first sizing (minimum-ratio NAND gates, w=1 to 2, the pass gate and inverter split driven straight from the output NAND3) gave a net up-minus-dn width of 116.8 ps for a 100 ps offset at tt, and 3.8 ps for a 3 ps offset. The error was the same in both directions, so the detector gain near zero was about 1.17 instead of 1.

## Cause
The lagging pulse was about 100 ps shorter than the leading one, and its internal nodes were still on their slow tails when reset arrived. The NAND3 pull-down (three devices in series) took about 100 ps to settle the last 0.3 V, and the pass gate node followed it. The lagging side therefore returned sooner and its pulse came out narrower. A wide reset NAND4 (w=4) added to this, because its Miller charge slowed the set node that arrived last.

## Fix
The reset input was moved to the top of the NAND3 stack, an inverter (n=2, p=4) now isolates each NAND3 from its split, the NAND3 was widened to n=4 and p=4, and the NAND4 was reduced to n=1.5. The split and the output drivers were widened to match. The error at plus and minus 100 ps is now 2 to 5 ps at every corner and crossing, against 10 ps allowed.
