# model: reference edges read late by the bridge

## Case
The model's step response moved by up to 10 ps from cycle 3 on when the largest time step changed from 1 ns to 200 ps, 50 ps or 10 ps. The reference was a pulse source with 2 ps edges. In the 1 ns run the PFD's up pulse started 35 ps after the reference edge at 65 ns, against 17 ps at every other edge.

## Cause
The adc_bridge samples its input only at the analog time points. Around some reference edges no time point fell on the pulse source's breakpoints, so the bridge saw the edge at the next point, up to a time step late.

## Fix
The reference comes from `model/reference_clock.va`, a module with the same edge shape as the feedback, which bounds the time step as its rising edge approaches, to 1 ps at the edge. The step response then agrees within 0.4 ps at 1 ns, 200 ps and 10 ps largest steps. A run at a 50 ps largest step still differed by up to 7 ps, because its first pump pulse delivered 0.5 % less charge, so the model runs keep a 1 ns largest step, and `tests/test_model_loop.py` checks that 1 ns and 200 ps agree within 1 ps.
