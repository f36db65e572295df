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

The input edge is slow. At the crossing the differential input moves only about 0.13 mV/ps, so the amplifier is no longer overdriven and spends most of its delay (0.5 to 1.1 ns) in its linear region. The ISF window is correspondingly hundreds of picoseconds wide instead of 20 ps, because a common-mode disturbance anywhere in that time moves the edge. The jitter still follows the integral of the ISF, since a 1 MHz tone changes little over the window.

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

## Caveats

The inp pin carries about three times the gate area of inn (M1 and M3 against M2 and M4), so a fast common-mode edge through the 50 ohm source appears briefly as a differential error at the pins. That error is part of the ISF that the `crc` bench extracts from common-mode impulses.

In the operating-point check the least saturation margin is 31 mV, on M1 and M2 at ff, 105 C, 1.71 V and 0.8 V common mode.
