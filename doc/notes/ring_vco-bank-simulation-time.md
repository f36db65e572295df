# ring_vco: the graded bank's simulation time

## Case
The vco bench took 35 to 41 minutes a corner with the graded bank, against 8 minutes with the binary bank (run at ss on the same machine). A scratch deck of the ring with its buffers and bias at band 15 and the high drift tap, 11 ns of transient at ss, took 24.4 s of CPU against 8.2 s for the binary bank, with the same 458 time points and 2,100 iterations. The matrix load time rose from 1.6 to 11.0 s, so the cost is in device evaluation, not in the step size. The drawn and extracted ring took 47.6 s on the same deck.

## Cause
The kit's res_xhigh_po model is costly to evaluate. With the 120 plate holds as res_high_po of the same resistance the deck took 6.0 s, and with ideal resistors 7.1 s (both scratch runs only, as neither is a design). The rest of the rise is the decoder's 142 transistors and the 120 switches, which are evaluated at every step although they never switch in a run. The extracted ring doubles the time again, as every finger of a drawn device is a device of its own (764 transistors against about 420).

## Fix
Not made. The loop bench's transistor runs would take roughly twice as long with the graded bank and about four times as long with it drawn, which puts CI well past its time. The band plan against the extracted loads will also choose the hold resistor and the finger widths with the simulation time in view.
