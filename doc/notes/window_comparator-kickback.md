# window_comparator: kickback with directly driven inputs

## Case
In the first version the comparator inputs were tied to vrep and to the selected tap, and each tap was held by 0.8 pF. At tt, `drift_hi_v` read 1.238 V against 1.200 V.

## Cause
When the latch fired, its tail node coupled both input gates down. The reference side moved by 10 mV and recovered with a time constant of about 16 ns through the ladder, while vrep (1 kohm and 100 fF on the bench) moved by 40 mV and recovered in 0.1 ns. The decision is taken during the kick, so the difference in the two kicks became an offset that depends on the source impedance of vrep.

## Fix
Each comparator samples vrep and its reference onto two equal floating nodes (0.5 pF each) while clk is low. The switches open before the latch fires and close only after it has been reset, so the kickback is common to both inputs and never reaches the ladder or vrep while the decision is made. The remaining spikes on the taps at the moment the switches close are below 3 mV and settle long before the next sample.
