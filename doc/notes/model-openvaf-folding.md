# model: logic levels misread by the compiled ring

## Case
The first ring_divider module read each logic input as 0.5 + 0.5 tanh((v - vdd/2)/w) and summed the ratio bits with weights 16, 8, 4, 2 and 1. With ratio4 at 1.8 V and the other bits at 0 V it divided by 15, not 16, so the feedback ran 6.7 % fast. Each level read on its own was correct.

## Cause
OpenVAF (the build installed here) folds a constant times 0.5 + 0.5 f(x) wrongly when the constant makes both halves 1: 2 * (0.5 + 0.5 * tanh(x)) + 3 evaluates to tanh(x) + 3, and 2 * (0.5 + 0.5 * (v - 1)) + 3 to v - 1 + 3. The same expression is right in Python and in an ngspice B source.

## Fix
Logic levels are read through a logistic, 1 / (1 + exp((vdd/2 - v)/(0.01 vdd))), which the compiler leaves alone. `tests/test_model_loop.py` runs the compiled module at five settings of band, vtune, temperature, ratio, detune and enable, and compares every feedback frequency with the Python copy of its equations in `traclk/fit.py` within 2 ppm, so a change that meets the fault again fails there.
