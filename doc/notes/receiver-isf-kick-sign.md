# Receiver: kicks that moved the time steps gave a wrong ISF integral at tt

## Case
The first version of the `crc` bench kicked each box of the period once, with +10 mV of common mode from a PWL voltage source, at a fixed 20 ps step. At tt its ISF integral was -0.046 ps/mV and its prediction for the 8 mV rms tone was 0.37 ps, against 0.016 ps in the transient (an error of 2200 %). The same boxes kicked with -10 mV and with +2.5 mV showed that every box in the last 200 ps before the output edge moved the edge earlier by 0.22 to 0.28 ps, whatever the sign and size of its kick. Kicking every box with both signs brought the error to 2 % with a 25 ps step, but to 114 % with a 30 ps step.

## Cause
Each corner of a PWL source is a breakpoint, and ngspice shortens the steps after a breakpoint. A kicked cycle therefore had other time points than the unkicked cycles of the tone, and a kick during the output edge moved the simulated edge by a fixed amount. The kick's even-order response is also a few percent of each box's response at 10 mV. All of this is small beside the two lobes of the ISF (about 0.5 ps/mV each at tt), but the lobes cancel to within 1 %, so the net integral was lost.

## Fix
The kicks come from a behavioural source (`pwl(time, ...)`), which sets no breakpoints, so every cycle of the run has the same time steps. Every box is kicked twice in successive cycles, with +10 mV and with -10 mV, and the ISF is half the difference of the two edge errors over the box area, which cancels the even-order part. Because the boxes tile the period, the sum of their sampled kicks is a sampled constant on any step pattern, so the integral stays exact. With both changes the error at tt with a 30 ps step is 12.7 %. The first two cycles after the operating point differed by 3 fs, so the reference edges are taken from cycles 2 and 3.
