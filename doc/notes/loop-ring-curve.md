# loop: the prelim's ring runs read the ring slow

## Case
The settling run's oscillator follows the ring's frequency measured in the prelim at the
searched band over the control range. At ss the transistor ring ran 2,616 ppm faster than
that curve at the curve's own lock voltage, and the first lock search point started there
(`signoff sim signoff/traclk.toml loop --corner ss`, schematic, 20 ps step).

## Cause
Two errors added up. The prelim's ring decks were started by an enable pulse and measured
from 20 to 40 ns, and at ss band 15 such a ring still read 930 ppm slow over that window
and settled some 17 ppm away from the loop's own ring, while a ring started with one edge in
flight, as the loop runs start it, was within 31 ppm by then. And the curve's points around
the lock voltage were 0.88 and 1.10 V, so linear interpolation across the curve's bend read
2,200 ppm low in the middle of that gap.

## Fix
The prelim's ring decks start with an edge in flight and the enable high. Besides the ends
of the control range and the gain points beside the preset, the curve takes two points
25 mV either side of the lock voltage expected from a nominal gain of 0.45 per volt. The
first search point then read +90 ppm at ss, and with the 10 ps step +148, +10 and -0.7 ppm at
tt, ss and ff.
