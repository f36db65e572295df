# Reference receiver

The receiver squares the 50 MHz differential sine from the board into the reference clock of the loop. It is the self-biased complementary amplifier of Bazes followed by two inverters, as in "Analysis of Common-Mode Interference and Jitter of Clock Receiver Circuits With Improved Topology" (IEEE Transactions on Circuits and Systems I, 2018), section III. The bias branch (M1, M3) is driven by inp and its output, vbias, drives the gates of both tails (M5, M6). The output branch (M2, M4) is driven by inn and shares the tail nodes sp and sn with the bias branch. Its output, amp, goes through two inverters to out, which rises when inp crosses above inn. The cell needs no bias current and no reference.

A common-mode change on inp reaches amp twice inverted through vbias and the tails, and the same change on inn reaches amp once inverted through M2 and M4. The two timing errors have opposite signs and cancel in part. The balance between them is set by the width ratio of the two branches.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp | input | positive reference input, 0.9 V common mode, 200 mV peak |
| inn | input | negative reference input |
| out | output | rail-to-rail 50 MHz clock to the PFD, the window comparators and the control logic |
| vdd | supply | 1.71 to 1.89 V |
| vss | supply | ground |

## Devices

| Device | Type | W/L (um) | Fingers | Reason |
|---|---|---|---|---|
| M1 | pfet_01v8_lvt | 324/0.35 | 36 | bias branch, three times the output branch to balance the inp and inn paths |
| M3 | nfet_01v8_lvt | 54/0.35 | 6 | bias branch, same ratio to M2 and M4 |
| M2 | pfet_01v8_lvt | 108/0.35 | 12 | output branch, wide and short for headroom at 1.71 V and -40 C |
| M4 | nfet_01v8_lvt | 18/0.35 | 2 | one sixth of M2, which centres vbias between the pairs' saturation limits |
| M5 | pfet_01v8_lvt | 7.1/0.35 | 1 | pmos tail, kept small so the self-bias loop holds vbias |
| M6 | nfet_01v8 | 10.7/0.5 | 1 | nmos tail, triode |
| first inverter | nfet_01v8, pfet_01v8 | 1/0.15, 2/0.15 | 1 | minimum load on amp |
| second inverter | nfet_01v8, pfet_01v8 | 3/0.15, 6/0.15 | 1 | drives 50 fF and three clock inputs |

Wide devices are written as total width with a finger count (`nf`), never with `mult=`, which the kit's device subcircuits do not pass to the model. Wire loads of 1 fF are placed on vbias and amp and 2 fF on out.

## Changes from the 65 nm original

The original runs at 1.2 V and is driven by a 2.4 V peak-to-peak differential clock at 1 GHz. That input overdrives the amplifier, so it switches like an inverter and its ISF is non-zero for only about 20 ps (section III-A of the reference). Here the supply is 1.8 V but the input is a 400 mV peak differential sine at 50 MHz, and three things change.

The thresholds of SKY130 do not fit the stack at 1.71 V. The standard pfet_01v8 needs about 1.1 V of gate drive at 2 uA/um (tt, 4/0.5), and only about 0.8 V lies between the input common mode and the supply. Both pairs and the pmos tail are therefore lvt devices. In an operating-point check of the cell the lvt pmos threshold still moved from about 0.17 V at ff, 105 C to about 0.63 V at ss, -40 C, which moves vbias and the headroom of both pairs. The pmos devices are at the lvt minimum length of 0.35 um and very wide, and the tails are small, so vbias stays between 0.80 and 0.94 V at every corner and crossing (printed by the bench at 0.8 and 1.0 V common mode). Both pairs stay in saturation over 0.8 to 1.0 V at 1.71 V, at tt, ss and ff and at both temperature ends.

The input edge is slow. At the crossing the differential input moves only about 0.13 mV/ps, so the amplifier is no longer overdriven and spends most of its delay (0.5 to 1.2 ns) in its linear region. A common-mode disturbance anywhere in that time moves the edge, so the ISF window is 0.8 to 1.9 ns wide instead of 20 ps (measured by the `crc` bench, see below). Inside the window the ISF has a negative lobe around the input crossing and a positive lobe just before the output edge, the complementary shape of section III-A of the reference. The jitter still follows the integral of the ISF, since a 1 MHz tone changes little over the window.

The rising edge is made by M2 charging amp, so its timing follows the pmos current, which falls steeply with common mode at ss and -40 C. Equal branches gave 0.50 ps/mV there (see the design note on the slow-cold common-mode slope). The bias branch is therefore made three times the width of the output branch. This is the ISF shaping by the sizes of M1 and M3 that section III-C of the reference describes, here applied to the branch width ratio.

## Performance

Schematic figures from `benches/blocks/receiver.sp`, with the input through 50 ohm and 1 pF per side. The table was made when the deck loaded the output with 50 fF and three inverters. The deck now loads it as in the PLL, with the PFD's reference input, a window comparator's clock, the logic's clock root (`sky130_fd_sc_hd__clkbuf_1`) and 50 fF of route, and `signoff sim signoff/traclk.toml receiver --corner tt,ss,ff -j 1` with that load gave a duty cycle of 49.62, 49.27 and 49.89 %, a delay of 697, 923 and 497 ps and 306, 218 and 451 uW at tt, ss and ff, within 3 ps and 1 uW of the table's rows. The tt, ss and ff rows were run with `signoff sim` (the supply rows with `--at vdd`), and the two crossings with the same deck under corner headers edited for temperature and supply. The common-mode step figure is the larger of the edge shifts at 1.0 V and at 0.8 V common mode. The slope is the change of delay between 0.88 and 0.92 V common mode, which sets the jitter for a slow common-mode tone.

| Corner | Duty (%) | Delay (ps) | Rise 10 to 90 % (ps) | Power (uW) | Step shift, 100 mV (ps) | Slope (ps/mV) |
|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 49.62 | 695 | 154 | 306 | 2.73 | 0.004 |
| tt, 1.71 V, 27 C | 49.60 | 784 | 165 | 231 | 3.98 | 0.016 |
| tt, 1.89 V, 27 C | 49.63 | 625 | 146 | 392 | 3.25 | -0.002 |
| ss, 1.71 V, 105 C | 49.27 | 921 | 186 | 218 | 10.66 | -0.046 |
| ff, 1.89 V, -40 C | 49.89 | 496 | 129 | 451 | 4.59 | 0.042 |
| ss, 1.71 V, -40 C | 49.39 | 1124 | 182 | 117 | 40.72 | 0.231 |
| ff, 1.71 V, 105 C | 49.34 | 637 | 175 | 361 | 11.12 | -0.082 |

Duty cycle and power hold with margin against the 45 to 55 % window and the 1.5 mW budget. With the slope of the worst crossing, an 8 mV rms common-mode tone gives about 1.8 ps rms. At the three sign-off corners it gives at most 0.4 ps rms. These are quasi-static estimates from a noiseless transient. The specification's receiver jitter is measured by the `crc` bench.

The step shift at ss, -40 C is 40.7 ps for 1.0 V common mode and -11.9 ps for 0.8 V. The large-signal shift grows faster than the slope toward 1.0 V because the pmos current falls steeply there.

## Common-mode jitter

The `crc` bench measures the specification's receiver jitter with the drive and loads of the block deck. One transient at a fixed 30 ps step holds the ISF kicks and the tone, so that both see the same time points. A behavioural source in the board's common mode, ahead of the 50 ohm and the pads, carries the kicks and a second source carries the tone, so the ISF is referred to the point where the specification applies the interference.

The ISF is taken from common-mode kicks, one per reference cycle. Each kick is a box of 10 mV with 30 ps ramps. Eighteen boxes of 120 ps cover the window from 0.84 ns before the input's rising crossing to 1.32 ns after it, and two boxes of about 9 ns cover the rest of the period. The twenty boxes tile one period, so the sum of their responses is the response to an offset held over the whole cycle, and the integral of the ISF is exact in the linear range whatever the box width. Every box is kicked once with +10 mV and once with -10 mV, and the ISF is half the difference of the two rising edge errors divided by the box area. A cycle without a kick follows, and its edge must be within 0.02 ps of the reference edges.

Then the common mode carries a 1 MHz tone of 8 mV rms for 50 reference cycles. The deterministic jitter (`dj_ps`) is the rms of the 50 rising edge times against the ideal 20 ns grid, after their mean is removed. The ISF prediction convolves the measured ISF with the same tone for each edge, and `isf_error_pct` is the difference of its rms from the transient's in percent of the transient.

The random jitter (`rj_est_ps`) is an estimate, since the devices are silent in an ngspice transient. The differential input-referred noise density at amp is found by `.noise` at the crossing's bias point and at 5 mV either side, and the three are averaged. The density is weighted by the spectrum of the ISF window (the magnitude of the ISF, normalised to unit area) from 10 kHz to 10 GHz, and the rms is divided by the slew of the source at the crossing (0.126 mV/ps). It includes the noise of the two 50 ohm source resistors.

Schematic figures of `signoff sim signoff/traclk.toml crc` at tt, ss and ff and at ss with `--at temp=-40`, one corner at a time. The integral is the ISF's over the whole period, the window is the span of the boxes whose ISF exceeds 5 % of its peak, and the CPU time is that of the two ngspice runs on a machine shared with other jobs.

| Corner | dj (ps) | ISF prediction (ps) | Error (%) | ISF integral (ps/mV) | Window (ns) | Delay (ps) | rj estimate (ps) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.80 V, 27 C | 0.016 | 0.014 | 11.9 | 0.0001 | 1.32 | 761 | 1.25 | 234 |
| ss, 1.71 V, 105 C | 0.386 | 0.386 | 0.06 | -0.048 | 1.80 | 987 | 1.38 | 235 |
| ff, 1.89 V, -40 C | 0.305 | 0.314 | 3.0 | 0.039 | 0.84 | 563 | 1.03 | 261 |
| ss, 1.71 V, -40 C | 1.866 | 1.859 | 0.37 | 0.232 | 1.92 | 1191 | 1.17 | 218 |

Every corner meets the specification's 4 ps and 25 %, and the stretch limit of 2 ps. The worst case is ss at -40 C, where the slope of 0.23 ps/mV is inside the receiver's budget of 0.25 ps/mV and the jitter is 1.87 ps against the stretch limit's 2 ps. The edge of the cycle after the last kick was within 0.00002 ps of the reference edges at every corner. The delay here is counted from the source's crossing, ahead of the 50 ohm and the pad, so it is about 65 ps longer than in the block deck.

![Common-mode ISF and the tone's edge errors at ss, -40 C](receiver_isf.png)

The figure is made by `doc/plots/receiver_isf.py` from the `crc` bench at ss, 1.71 V, -40 C (the plot step of `make isf CORNER=ss TEMP=-40`), on the schematic. The dashed line marks the output edge. At tt the two lobes of the ISF are about 0.5 ps/mV each and cancel to within 1 %, so the small jitter there is a difference of large terms (see the design note "Receiver: kicks that moved the time steps gave a wrong ISF integral at tt").

## Caveats

The inp pin carries about three times the gate area of inn (M1 and M3 against M2 and M4), so a fast common-mode edge through the 50 ohm source appears briefly as a differential error at the pins. That error is part of the ISF that the `crc` bench extracts from common-mode impulses.

The `crc` bench runs at a fixed 30 ps step to stay within 5 minutes of CPU time a corner. In a separate check at ss, -40 C the common-mode slope was 0.6 % higher with a 20 ps step and 5.6 % higher with a 40 ps step than with a 5 ps step, so the figures at 30 ps read a few percent high. The random jitter estimate treats the edge as a linear average of the input noise over the ISF window. The reference document used a periodic noise analysis instead, which ngspice does not have.

In the operating-point check the least saturation margin is 31 mV, on M1 and M2 at ff, 105 C, 1.71 V and 0.8 V common mode.
