# window_comparator: integration tolerance hides the decision

## Case
Scratch runs at the default reltol of 1e-3 gave decisions that were wrong in a band of about plus or minus 6 mV around each tap, and the thresholds changed by several millivolts between trap and Gear integration. `signoff sim` gave the same kind of error (5.9 mV at tt), because its decks carried `.option seed=1` without the reltol set under `[spice]` in `signoff/traclk.toml`.

## Cause
With reltol at 1e-3 the voltage tolerance on nodes near 1.8 V is about 2 mV, which is the size of the input difference at which the latch must decide. The floating sampled nodes also ring under trap integration at that tolerance.

## Fix
The bench sets `.option reltol=1e-4` itself. A run at 1e-5 gave the same thresholds within 1 uV at tt.
