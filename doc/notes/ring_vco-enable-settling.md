# ring_vco: bias settling after the enable edge

## Case

The first vco bench started the ring by releasing `en` just after the operating point. The period then kept shrinking for more than 20 ns, so a frequency taken over the first few cycles read up to 20 % low at band 15, and `ck0` and `r0` disagreed by more than 1 % at the slow corner.

## Cause

While `en` is low, the starving gates of stage 0 are disconnected from `vbn` and `vbp` and pulled to the rails. When `en` rises, that quarter of the gate capacitance shares its charge with the bias lines, which moves `vbn` by about 40 mV and `vbp` by about 100 mV. The reference diodes then restore them with a time constant of about 8 ns.

## Fix

The vco bench ties `en` high and starts each run from an initial condition with one edge in flight (`.ic` on the eight ring nodes), so the bias lines start at their operating point. It skips three cycles and averages over five. The step is seen only once after enable in the loop and does not affect lock. The start-up deck (`ring_start`) starts the ring from both latched states, with `en` high from power-up and after an enable pulse, and counts ten edges of `r0` in each of the four starts.
