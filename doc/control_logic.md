# Control logic

The control logic is synthesisable SystemVerilog clocked by the receiver output at the
reference rate. It is not built yet. This page holds the rules that its RTL and its
self-checking bench must follow.

## Registers

| Register | Bits | Reset | Function |
|---|---|---|---|
| `CTRL` | enable, start, manual band | 0 | Start-up and calibration control |
| `NDIV` | 5 | 16 | Division ratio, 12 to 16 accepted |
| `ICP` | 5 | 16 | Pump current code, written as N by default |
| `BAND` | 4 | 8 | Manual band, or the result of the search |
| `SETTLE` | 8 | 64 | Reference cycles waited for each search step |
| `STATUS` | locked, cal_fail, ref_lost, drift_lo, drift_hi, state | | Read only |

## Band search

Band 15 is the fastest and band 0 the slowest. The search starts from band 8 with vctrl
preset to the ladder's mid tap and the loop closed. A reading above the narrow window means
the band is too slow, so the next step moves to a faster band. After four binary steps a
fifth step tries the neighbour in the direction read, and the search keeps whichever of the
two bands reads inside the narrow window.

The fifth step never leaves the range of codes: from band 15 it tries no faster band, and
from band 0 no slower one. When neither band reads inside the narrow window, the fourth
step's band is kept, and the drift taps decide `cal_fail`: the search reports `cal_fail`
and never asserts `locked` only if the kept band leaves vctrl outside them.

## Lock detector

`locked` is asserted when four successive windows of 128 reference cycles each hold 128
plus or minus 1 feedback cycles. The feedback count is captured on the falling reference
edge, 10 ns away from the feedback edge.

While `locked` is set, the difference between the feedback and reference counts is
accumulated across windows and never restarted at a window boundary, and `locked` clears
when the accumulated difference reaches two. A loop that stays 0.5 % off frequency must
therefore lose `locked` within a few windows, even though each window alone reads 127 or
128. The logic bench holds a case with a 0.5 % frequency error.

A watchdog in the feedback domain clears `locked` and sets `ref_lost` when 64 feedback
edges pass with no reference toggle. Lock is never lost on the comparators alone.
