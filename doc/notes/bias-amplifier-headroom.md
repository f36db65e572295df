# bias: PMOS-input error amplifier out of range

## Case
The V-to-I loop first forced 0.3 of vdd (0.54 V) across the reference resistor with a PMOS-input amplifier driving an NMOS pass device. The amplifier output had to reach 1.14 V at tt, and the resistor voltage settled 31 to 43 mV below the tap at all three corners (6 to 8 % current error).

## Cause
The pass gate sits one threshold above the resistor node, while a PMOS-input stage with an NMOS mirror load can only swing to about its input common mode plus one PMOS threshold (0.95 V). The output device's drain rose above its source and the loop lost its gain.

## Fix
The tap was moved to half of vdd and the amplifier was changed to an NMOS input pair with a pfet_01v8_lvt mirror load, whose output can swing to about 0.2 V below vdd. The reference resistor became five units of R1's width in series. The offset then measured 8 to 10 mV at the three corners.
