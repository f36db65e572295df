# loop: the lock search at ff misses its tolerance on a repeatability of about 60 ppm

## Case
Run U (`bash .ci/run` on a clean clone of 66ab73b, the four-inverter phase buffers and the faster benches on the binary-bank schematic) gave `locked` = 0 at ff because the lock search found no point inside the 0.005 % tolerance. Its five points, every block on transistors with the filter floating:

| Point | vctrl (V) | Offset (ppm) | Uncertainty (ppm) | Drift over the window (ppm) |
|---|---|---|---|---|
| 0 | 0.921751 | +125.2 | 12.4 | +178.2 |
| 1 | 0.921185 | -235.7 | 25.9 | +4.3 |
| 2 | 0.921617 | -1.1 | 17.6 | -69.0 |
| 3 | 0.921748 | +62.8 | 23.8 | -25.2 |
| 4 | 0.921677 | +66.6 | 14.0 | -47.2 |

Point 2 met the offset bound (36.3 against 50 ppm) but drifted by 69 ppm, and points 3 and 4, 0.06 and 0.13 mV away, read 64 and 68 ppm higher. At tt and ss the same search read uncertainties of 0.3 to 9 ppm and found its point (tt at its fifth, ss at its third).

## Cause
At ff, band 4, the open-loop ring's period changes by about 60 ppm from one chained point to the next at nearly the same vctrl, and each point's own uncertainty is 12 to 26 ppm, so a point passes the 0.005 % tolerance and the drift bound only by chance. In run T the ff search also took five points and found one. The run that missed differs from run T in the phase buffers (4.8 fF more on every ring node, 22 ps more delay) and in the search's first point, so the search visited other voltages. The source of the point-to-point change was not found.

## Fix
Not made. The buffers and the bench changes are held back from the main line. The window and the snapshot chaining of the search at ff must be looked at first, since the tolerance and the drift bound stay as they are.
