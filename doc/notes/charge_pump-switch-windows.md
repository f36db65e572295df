# charge_pump: up and down windows set by different parts of the pfd edges

## Case
The first run of the `pump` bench (pfd driving the pump in lock, `signoff sim signoff/traclk.toml pump`) read a static phase error of +11.0, +25.1 and +28.8 ps at ss for vctrl of 0.55, 0.875 and 1.20 V (scaled with vdd), and +7.0, +22.9 and +26.0 ps at tt. The down switch passed about 0.5 fC a cycle more than the up switch. A copy of the pump whose vrep was forced to vctrl still read 26, 27 and 21 ps at ss, so the replica offset was not the main cause.

## Cause
The up pair was a pfet pair driven straight from `upb` and `up`, and the down pair an nfet pair driven from `dn` and `dnb`. With the sources near vctrl and the body effect at ss, the pfets turned at about 0.25 V of a 1.71 V swing and the nfets at about 1.49 V. Each pair hands its current over at its own threshold, so the up window was timed by the low tails of the pfd's rising edges and the down window by the high tails of its falling edges. Those differ by about 10 ps at ss, and the weak pfet pair left psrc unsettled at the end of the pulse, which took a further 0.3 fC from the up side.

## Fix
Each switch gate has its own two-inverter buffer, all four equal and equally loaded. Each window then opens and closes on the same edge of two equal buffers, so the threshold and the edge shape drop out. This alone brought ss to +1.5, +5.8 and +1.5 ps, though tt and ff still read up to 15 and 16 ps (see charge_pump-transmission-gates.md).
