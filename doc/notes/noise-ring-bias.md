# noise: the ring's V-to-I and bias set the jitter

## Case

The jitter estimate at tt (`python3 -m traclk.noise`, schematic, nominal loop, `noise-budget.md`) is 42.0 ps rms from 10 kHz to 25 MHz at 800 MHz, against the specification's 10 ps. The ring's V-to-I and bias give 41.9 ps of it. The ring's own stage devices give 1.75 ps, and R1, R3, the pump and the receiver together 1.9 ps.

## Cause

Every starving device takes its gate from `vbn` or `vbp`, so the noise of the chain that sets those two nodes moves all eight stages at once, as a voltage on vtune would. Referred to vtune it is about 240 nV/rtHz white and 3.9 uV/rtHz at 10 kHz, falling as f^-0.84 (610 nV/rtHz at 1 MHz). Inside the loop's band such a voltage reaches the output phase as 2 pi N / (Icp R1), about 210 rad/V, just as R1's own 17 nV/rtHz does, so the loop does not suppress it.

The flicker comes mostly from the small mirror devices: `xvbndiode` (w = 0.99, l = 0.3) with 39 %, `xvbnmirror` (the same size) with 23 % and the floor diode `xibiasdiode` (w = 2, l = 1) with 22 %. The white part comes from `xibiasdiode` (21 %) and the bias cell's ring output mirror (`xmirrora`, `xmirrorb`, `xoutring*`, about 40 %). `xvbndiode` carries a 24th of the current of each starving nfet, and its relative noise is copied to all of them. The plan budgeted the ring's stages alone.

Taken alone, the white part gives 19 ps and the flicker part 37 ps.

## Fix

Fixed by the rework of the V-to-I and the starving-gate bias in `ring_vco-vtoi-noise.md`: the same source now gives 2.46 ps of a 3.42 ps total with the nominal loop at tt, and the model bench's estimate with the loop fitted at tt is in the README. The reasoning that led to that rework follows. To meet the ring's 3.5 ps share, the noise power of the V-to-I and bias must fall about 150 times, white and flicker alike, to about 50 nV/rtHz at 1 MHz referred to vtune. Flicker power falls with the gate area of `xvbndiode`, `xvbnmirror`, `xvbpdiode` and `xibiasdiode`, and white power with more current in the reference branches (a smaller mirror ratio) or res_high_po degeneration of the mirrors. A low-pass on `vbn` and `vbp` cannot help, since its corner must stay well above the loop's 2.4 MHz.
