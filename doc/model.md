# Loop model

The model is an ngspice loop in the phase domain of the divided output. It is not built
yet beyond the behavioural stand-ins in `model/blocks.spice`, with which the loop was first
closed. This page holds the rules that the model bench must follow.

## Temperature ramp

`ramp_held` is 1 only if the loop, calibrated at one temperature end and ramped to the
other over 100 us, keeps lock with no band change and keeps vctrl inside the pump's
compliance range of 0.45 to 1.30 V throughout. The model's pump is a behavioural source
with no compliance of its own, so a vctrl outside that range fails the row even where the
model would hold lock. The ramp runs at N = 12 and at N = 16, both ways, and the fitted
drift is printed beside the figure.
