# control_logic: a stopped model ring clocked the feedback domain

## Case
In the first closed-loop run of a dead ring (ring `en` tied low), the logic took 112 reference cycles after entering the search to see its first stall, where 16 were expected. The three restarts after it came 20 cycles apart, as they should.

## Cause
The model ring's divider output is vdd (0.5 + 0.5 tanh(100 sin(2 pi theta))), and a stopped ring holds theta where it is. Started with `phase0` = 0, theta stayed at a whole cycle, so `fb` sat at vdd/2, on the threshold of the d_cosim input bridge. The bridge read it as a string of edges from numerical noise, which released the feedback-domain reset and moved the feedback count, and the stall detector took those as feedback edges.

## Fix
The closed-loop decks start the ring at `phase0` = 0.75, where a stopped ring holds `fb` low. `traclk.model_loop.digital_view` now also fails a run in which `ref` or `fb` stays between a quarter and three quarters of vdd for more than 2.5 ns. The dead ring then fails its first step after 16 cycles, and `cal_fail` follows 5.43 us after enable. `tests/test_model_loop.py` runs the dead ring and counts three `ring_en` pulses before `cal_fail`.
