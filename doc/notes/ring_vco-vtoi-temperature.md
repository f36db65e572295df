# ring_vco: temperature drift of a single-transistor V-to-I

## Case

The first V-to-I was an lvt nfet with vtune on its gate and a res_high_po resistor in its source, in parallel with a floor current mirrored from ibias. At tt, band 8 and vtune = 0.875 V, the frequency rose by 8.9 % from -40 to 105 C, close to the 10 % drift limit, and the fractional gain fell from 0.60 to 0.39 per volt over the same range.

## Cause

The nfet's gate-source voltage falls by about 1.5 mV/K at its low current density, so at a fixed vtune its share of the current rises with temperature. That term does not scale with the resistor, so it also moves the fractional gain.

## Fix

An lvt pfet, with its gate on vtune and its own resistor to vdd, now removes (vdd - vtune - vgsp)/R from the reference, and the nfet adds (vtune - vgsn)/R. Both gate voltages fall with temperature and with the fast corner, so their effects cancel to first order, and the vdd term makes the current a fraction of the supply over R. The pfet's body is tied to its source to avoid a body effect of up to 1.1 V. With the final sizes, band 8 at vtune = 0.875 V moves by +0.5 % at tt, +5.6 % at ss and -6.5 % at ff between -40 and 105 C, each at its corner's supply. The fractional gain still falls with temperature, from 0.62 to 0.47 per volt at tt and from 0.58 to 0.41 at ff. Its cause was not isolated.

This V-to-I was later replaced, with the same pair of tuning devices feeding the `vbp` stack directly, when its noise set the jitter (`ring_vco-vtoi-noise.md`, which gives the drift of the new one).
