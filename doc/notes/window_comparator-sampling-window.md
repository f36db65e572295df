# window_comparator: sampling switches open as the latch fires

## Case
With the sampled inputs driven from a four-inverter chain, `threshold_error_mv` was 18 mV at tt.

## Cause
The sampling switches were turned off by the first two stages and the latches fired on the fourth and fifth. With the slow edge of the clk input, the switches were still partly on when the tail devices turned on, so the kick still reached the ladder. On the falling edge the switches closed before the latches were reset, so each cycle dumped the previous decision onto the reference.

## Fix
An eight-stage chain with four long-channel (l=1) stages sets the order of events. The sampling signal is the NOR of clk and clk8, so it falls with clk and rises only after clk8. The latches fire on clk4 and clk5, about 0.8 ns after the switches open at tt, and are reset before the switches close.
