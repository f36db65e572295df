# loop: lock rows missed under the transistor step and static phase error runs

## Case

In run S of the README (`bash .ci/run` on a clean clone, schematic, plate holds in), the loop bench printed `locked = 0` at tt, ss and ff and no accepted `phase_error_ps`. The lock-voltage search ended within 17 ppm at every corner, the settling run locked and settled (drift 0.05, 0.81 and -0.03 ps), and the step run counted 16 ring cycles in every feedback period and corrected both ways. Two parts failed.

- The step run left the model's envelope plus 100 ps by 12 to 16 ps at cycles 3 to 5 at tt and ss and by 6 ps at ff. At tt the transistor errors were 869, 713, 566 and 430 ps at cycles 1 to 4, against 819, 624, 454 and 313 ps from the model.
- The static phase error run started at -2.55 ps, the settling run's last mean at tt, rose to +10.6 ps by cycle 10 and then held between +10.5 and +11.0 ps. Its cycles 11 to 20 differed from cycles 1 to 10 by 5.25, 6.12 and 6.20 ps at tt, ss and ff, against 2 ps allowed.

## Cause

The model takes the pump's gain from the pump's dc currents, while the pump bench shows that, driven by the real PFD, the pump delivers 16 to 17 % less charge for each picosecond of offset (`charge_pump-pump-gain.md`). The transistor loop therefore corrects more slowly than the model for the first cycles, which is the lag seen. `step_error_pct` (14.5 to 16.1 %) still meets the agreement row.

The settling run's state is the equilibrium of the fitted phase integrator, so the transistor loop settles about 13 ps away from it at tt, and the move takes about ten cycles, inside the first half of the 20 cycles. The second half is steady, so the loop itself is locked with about +10.8 ps of static phase error at tt. The likely cause of the 13 ps, not yet confirmed by a run, is the integrator's feedback edge, a tanh of the phase with about 85 ps from 10 to 90 %, which the PFD sees differently from the divider's own output edge.

## Fix

Not fixed in the first attempt, for lack of time for another run of each corner, and the three lock rows stand in `signoff/pending`. Two changes are planned. The model's pump gain will be fitted from the PFD driving the pump (the charge per picosecond of offset, as the pump bench measures it), not from the dc current. The fitted oscillator's feedback edge will take the rise time and threshold of the divider's output measured at the corner, so that the settling run ends at the transistor loop's equilibrium. Both change only the model and the settling run, and the acceptance of 2 ps and the envelope of 100 ps stay as they are.

## Second attempt

Both planned changes were made. The model's fit runs the pump bench's lock circuit at the corner and scales the unit currents to the charge per picosecond through the PFD (22.05 uA at code 16 at tt, 0.821 of the DC units). The loop bench measures the divider's rising output edge in a 70 ns open-loop run with every block on transistors and the PFD as its load, and the settling run's oscillator draws its feedback edge piecewise linear through the measured crossings of 10, 30, 50, 70 and 90 % of the supply, in place of the tanh of the phase.

The edge was confirmed as a cause before the change by reading `settle.txt` and `spe.txt` of run C at tt. The fitted oscillator's edge took 118 ps from 10 to 90 %, the divider's 50 ps. Read at half the supply, the settling run ended at -2.55 ps and the static phase error run's second half at +10.8 ps. Read at 70.5 % of the supply, both read 5.3 ps, as expected if the PFD reads the slower edge late.

Two runs were made at tt (`signoff sim signoff/traclk.toml loop --corner tt`, schematic, feedback edge 1 ns late for the step run). L1 is the code described above. L2 also started the pump's 46 internal nodes and vrep from the settling run's last state, and gave the same figures within 0.05 ps, so that addition was withdrawn.

| Figure | Run C | L1 | L2 |
|---|---|---|---|
| divider edge, 10 to 90 % | | 50.6 ps | 50.6 ps |
| crossings of 10, 30, 70, 90 % from 50 % | | -22.8, -9.6, +11.7, +27.9 ps | the same |
| `settle_phase_error_signed_ps`, `settle_drift_ps` | -2.57, 0.05 | +8.79, 0.04 | +8.79, 0.04 |
| `step_enveloped` | 0 | 1 | 1 |
| `step_error_pct` | 15.4 | 3.5 | 3.5 |
| static phase error run, cycles 1, 12 and 20 | -2.45, +10.98, +10.52 ps | +8.54, +1.17, +1.62 ps | +8.55, +1.17, +1.61 ps |
| `spe_phase_error_signed_ps`, `spe_drift_ps` | +10.81, +5.25 | +1.32, -3.87 | +1.32, -3.91 |
| `locked` | 0 | 1 | 1 |
| `phase_error_ps` | not accepted | not accepted | not accepted |
| `power_mw` | 6.865 | 6.865 | 6.865 |
| CPU, wall | | 4231 s, 2610 s | 4281 s, 2558 s |

The step rows now pass. The model's errors at cycles 1 to 4 are 851, 686, 536 and 405 ps against 869, 714, 566 and 430 ps from the transistors, and the two agree within 31 ps over the 20 cycles. The settling run now ends 11.4 ps later than before, and its feedback edge at the PFD crosses every level from 10 to 90 % within 2.2 ps of the transistor loop's.

The static phase error row is still not accepted. Started from +8.8 ps, the transistor loop falls to +1.2 ps by cycle 12 and turns back up, as from -2.5 ps in run C it rose to +11.0 ps and turned back down. Taken together as a linear response, the two runs give an equilibrium of about 4.7 ps and a response to the starting offset of -0.89 at cycle 12, where the model gives -0.11. The first cycle of every such run also moves vctrl down by 60 to 90 uV more than the next cycle does at about the same error, 1.1 to 1.6 fC, and L2 showed that this does not come from the pump's internal state. The residual is therefore a start transient of the transistor run that the settling run does not share. Its source has not been found. The likely ones are the PFD's first operation after its idle initial condition and the ring's state, which is taken from the open-loop search. In every run so far the static phase error lies between 1 and 11 ps, well inside 40 ps and the 28 ps budget, but the 2 ps acceptance is not met and the row stays missed. The ss and ff corners were not run in this attempt.

## Result

Run T of the README (`bash .ci/run` on a clean clone, after the phase buffers were changed to three inverters from the opposite ring node) met all three rows at every corner: `locked` = 1, and the static phase error run was accepted with 10.74, 5.41 and 1.73 ps at tt, ss and ff and drifts of 0.93, 1.65 and 1.38 ps. The step run stayed inside the envelope with `step_error_pct` of 3.6, 4.3 and 2.7 %. With the earlier buffers the same code gave drifts of -3.87 ps at tt and 2.49 ps at ff (runs L1 above and one at ff), so the start transient moved with the buffers' delay and was not removed by a change aimed at it. The ff drift keeps only 0.6 ps of margin.
