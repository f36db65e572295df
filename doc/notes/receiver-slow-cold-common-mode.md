# Receiver: common-mode slope at slow and cold

## Case
With equal branches (pmos 48/0.35, nmos 12/0.5, lvt pmos tail 16/0.35, nmos tail 24/0.5), the delay from the differential crossing to the rising output changed by -0.013 ps/mV of common mode at tt, but by 0.50 ps/mV at ss, -40 C, 1.71 V, and by 79 ps for a 1.0 V common mode there. That slope gives 4 ps rms for the 8 mV rms tone, which is the specification's limit.

## Cause
The rising output edge is made by the output-branch pmos charging the amplifier node, and the 50 MHz sine moves slowly through the decision region, so the edge time follows that device's current. At ss, -40 C the pmos has about 0.65 V of gate drive against a threshold near 0.63 V, so a higher common mode cuts its current steeply. Wider pmos devices and larger tails moved the slope only to 0.41 and 0.14 ps/mV, and the larger tails pushed the slope at ff, 105 C to 2.5 ps/mV.

## Fix
The bias branch (driven by inp) was made three times the width of the output branch (driven by inn), which is the sizing of the input-path gains that the reference document's section III-C uses to shape the ISF. With the final sizes the slope is 0.23 ps/mV at ss, -40 C, 1.71 V and within 0.082 ps/mV at tt, ss, ff and ff, 105 C, 1.71 V.
