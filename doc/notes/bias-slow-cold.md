# bias: current low and start-up left on at ss, -40 C

## Case
At the slow-cold crossing (ss, 1.71 V, -40 C) the bias bench gave `ir_product_v` = 0.160 V, 6.7 % below the value that the supply alone sets (0.171 V).

## Cause
The output mirror (pfet_01v8_lvt, 2 x 4/2) needed 0.9 V of gate drive at -40 C, so its gate fell to 0.81 V, below the 0.855 V tap, and the NMOS pass device went into triode with the amplifier output at its limit. The start-up sense device (nfet_01v8, 1/0.5) also could not pull its node below the weak pull-up with vbn at 0.72 V, so the start-up injector stayed on.

## Fix
The mirror units were widened to 16/2 and the pass device to 16/1 (lvt), which leaves about 70 mV across the pass device at slow-cold. The start-up sense device is now nfet_01v8_lvt 2/0.5 and the pull-up is 20 um long, which holds the start-up node below 10 mV at slow-cold and fast-hot. The reference resistor units were lengthened from 54.2 to 55.7 um to take out the 2.5 % that the wider output copies gain over the diode. Slow-cold now gives 0.166 V, 2.7 % below the supply-scaled value, and start-up from a supply ramp and from two forced wrong states settles to the same current at all five corner cases.
