# loop: the settling run's planned length left it short of settled

## Case
The settling run's length is fixed before it starts, from the linear loop with the prelim's
figures. Planned to 1 ps of drift from the pump's dc current and the ring's gain at the
preset, it ran 98 cycles at tt and 111 at ss, and ended with drifts of -1.23 and -7.04 ps
(`signoff sim signoff/traclk.toml loop --corner C`, schematic, 20 ps step, three-inverter
buffers). At ss the drift rule failed and `locked` read 0.

## Cause
The linear loop settles faster than the circuit for two reasons. The pump delivers about
0.82 of its dc current through the PFD, and the ring's gain at its lock voltage is lower
than at the preset (0.37 against 0.46 per volt at ss), so the loop is about 0.7 times as
fast as planned. And the replica node lags vctrl by a few millivolts during acquisition,
with a time constant near 0.2 us, and the pump's charge sharing moves with that lag, so
the phase error keeps a slow tail of a few picoseconds that the linear loop lacks.

## Fix
The plan takes the pump's current through the PFD (the model fit's own measurement at code
16, scaled to N) and the curve's gain at the lock voltage. Planned to 1 ps this way, ss ran
132 cycles and ended at -1.86 ps, and tt with the four-inverter buffers ran 90 cycles and
ended at 3.05 ps, still short. The plan now goes to 0.1 ps of drift in the linear loop. At
the 10 ps step with the four-inverter buffers it gave 115, 187 and 97 cycles at tt, ss and
ff (ss starts 8.3 % slow at band 15) and drifts of 0.42, 0.07 and -0.06 ps.
