# pfd: reset pulse spread over corners

## Case
The reset pulse must be 150 to 250 ps at every corner, a ratio of 1.67. The ratio between ss (1.71 V, 105 C) and ff (1.89 V, -40 C) came out between 1.53 and 1.65 for every inverter delay that was tried (two or four stages, w=0.42 to 1, l=0.15 to 0.3). A 0.42/0.84 first stage gave 155 to 249 ps, a 1/2 stage 126 to 208 ps, and l=0.3 gave 225 to 371 ps.

## Cause
Gate delay alone sets the pulse, and it spreads by about 1.55 between these two corners. An RC section of res_high_po and gate capacitance does not help, because the passives follow the process at the corners (res_high_po is 14 % high at ss and 15 % low at ff) and its temperature coefficient is positive, so the RC spread is about 1.45 as well.

## Fix
The delay is a weak inverter (n=0.5, p=1) followed by a driver (n=1.8, p=4) on the reset net, which gives the lowest spread found (1.53). The driver's nmos width centres the pulse at 155 ps (ff) to 246 ps (ss), with 188 ps at tt. The margin to both limits is only 4 to 5 ps, so any change to the reset path must be rerun at ss and ff. With the pump's switches at code 16 as the load, the pfd bench gives 155.5 ps at ff, 188.3 ps at tt and 246.5 ps at ss, and 237.9 ps and 184.5 ps at the slow-cold and fast-hot crossings.
