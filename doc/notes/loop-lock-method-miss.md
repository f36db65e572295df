# loop: lock rows missed under the transistor step and static phase error runs

## Case

In run S of the README (`bash .ci/run` on a clean clone, schematic, plate holds in), the loop bench printed `locked = 0` at tt, ss and ff and no accepted `phase_error_ps`. The lock-voltage search ended within 17 ppm at every corner, the settling run locked and settled (drift 0.05, 0.81 and -0.03 ps), and the step run counted 16 ring cycles in every feedback period and corrected both ways. Two parts failed.

- The step run left the model's envelope plus 100 ps by 12 to 16 ps at cycles 3 to 5 at tt and ss and by 6 ps at ff. At tt the transistor errors were 869, 713, 566 and 430 ps at cycles 1 to 4, against 819, 624, 454 and 313 ps from the model.
- The static phase error run started at -2.55 ps, the settling run's last mean at tt, rose to +10.6 ps by cycle 10 and then held between +10.5 and +11.0 ps. Its cycles 11 to 20 differed from cycles 1 to 10 by 5.25, 6.12 and 6.20 ps at tt, ss and ff, against 2 ps allowed.

## Cause

The model takes the pump's gain from the pump's dc currents, while the pump bench shows that, driven by the real PFD, the pump delivers 16 to 17 % less charge for each picosecond of offset (`charge_pump-pump-gain.md`). The transistor loop therefore corrects more slowly than the model for the first cycles, which is the lag seen. `step_error_pct` (14.5 to 16.1 %) still meets the agreement row.

The settling run's state is the equilibrium of the fitted phase integrator, so the transistor loop settles about 13 ps away from it at tt, and the move takes about ten cycles, inside the first half of the 20 cycles. The second half is steady, so the loop itself is locked with about +10.8 ps of static phase error at tt. The likely cause of the 13 ps, not yet confirmed by a run, is the integrator's feedback edge, a tanh of the phase with about 85 ps from 10 to 90 %, which the PFD sees differently from the divider's own output edge.

## Fix

Not fixed in this issue, for lack of time for another run of each corner, and the three lock rows stand in `signoff/pending`. Two changes are planned. The model's pump gain will be fitted from the PFD driving the pump (the charge per picosecond of offset, as the pump bench measures it), not from the dc current. The fitted oscillator's feedback edge will take the rise time and threshold of the divider's output measured at the corner, so that the settling run ends at the transistor loop's equilibrium. Both change only the model and the settling run, and the acceptance of 2 ps and the envelope of 100 ps stay as they are.
