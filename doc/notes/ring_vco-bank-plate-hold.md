# ring_vco: floating plates of the off band units

## Case

An off unit of the band bank had no DC path but its switch. Its plate followed about 94 % of the node's swing and went below ground on every falling half. In a transient of ring_vco, phase_buffers and bias with the vco bench's loads at tt (band 11, vtune 0.918 V, 50 steps a cycle), the frequency over 40 ns windows rose by 468 ppm from 100 to 600 ns, while the mean of the off plates rose from 0.40 to 0.45 V with their minimum near -0.39 V. At 105 C and 1.89 V (tt process, band 15, vtune 0.919 V) the plates swung from -0.31 to 1.48 V and the drain diode of each switch passed 3.2 to 23.4 nA on average into its plate. The loop bench found no lock voltage at tt or ss on this drift (`loop-ring-frequency-drift.md`).

## Cause

The plate's DC level was set by the drain diode conducting at the bottom of each swing against the leakage of the switch, so it settled over hundreds of nanoseconds and moved with amplitude and temperature. The off unit's share of the node capacitance is its series combination with the plate's own capacitance, mostly the switch's drain junction, and that junction moves with the plate's level. At band 11 the ring moved by 9 to 12 ppm per mV of plate level in the runs of this note.

## Fix

Every plate is held through res_high_po to a hold line of its bit. The line sits at mid-supply while the bit is off and is grounded while the bit is on, so a selected unit's hold carries no current. An off plate then swings about mid-supply and stays inside the rails, and once it has settled the drain diode stays off.

| Bit | Units | Hold | Hold at tt | Over the bit's reactance at 250 MHz | Plate time constant |
|---|---|---|---|---|---|
| 0 | 1 | 8 legs | 208 kohm | 3.0 | 2.5 ns |
| 1 | 2 | 4 legs | 104 kohm | 3.0 | 2.2 ns |
| 2 | 4 | 4 legs | 104 kohm | 6.0 | 4.3 ns |
| 3 | 8 | 2 legs | 52 kohm | 6.0 | 4.3 ns |

A leg is 0.35 um by 25.2 um (26.0 kohm at tt, 30.0 kohm at ss, 22.3 kohm at ff). The minimum width gives the least capacitance per ohm, and a leg is short enough (about 0.1 rad at 800 MHz) for the kit's lumped model of it. At each corner's lowest band frequency, band 0 at vtune = 0 (278, 213 and 375 MHz at tt, ss and ff), the hold of bits 0 and 1 is 3.4, 3.6 and 3.2 times the reactance.

The hold trades loss against settling. The loss of a hold is the plate's swing squared over its resistance, and its time constant is the resistance times the bit's capacitance, so their product is fixed by the swing and the capacitance. Bits 2 and 3 are therefore held at six times their reactance, which halves their loss for a time constant near 4 ns. Bits 0 and 1 gain nothing from more resistance, because their loss and their residual capacitance come from the legs' own capacitance to the substrate. At 800 MHz the resistor behaves as a distributed line whose input looks like about 1.9 fF however long it is.

The mid-supply level comes from a class-AB follower pair (`xmidup`, `xmiddown`) biased by a string of two diodes between res_high_po resistors, with lvt devices and the pfet bodies on their sources. The string's resistors are unequal (140 and 260 um) because the nfet diode's gate voltage exceeds the pfet's by about 0.2 V, which leaves mid within 13 mV of vdd/2 at every corner. The pair draws 9 to 12 uA and has 0.28 to 0.49 mS at its output. A resistive divider was tried first. At 104 kohm from mid it let the 0.8 pF of off units at band 11 pull mid 22 mV low at a start and recover over some 300 ns (93 ppm of drift from 100 to 600 ns), and at 20 kohm (40 uW) a band change still took over 100 ns to settle.

The bank's new nodes carry estimated wire loads of 0.2 fF on each plate, 0.1 fF on each strap between legs, 10 fF on each hold line, 5 fF on mid and 2 fF on each node of the string.

## Results

All figures are from the schematic.

Frequency over 40 ns windows after a start at tt, band 11, vtune 0.929 V, in the same transient as the case (`/tmp/runs/plates/E_tt53/deck.sp` and its neighbours):

| Steps a cycle | Mean frequency | Spread of the windows from 100 to 620 ns |
|---|---|---|
| 53.5 | 799.754 MHz | 2.7 ppm |
| 50 | 799.532 MHz | 8.6 ppm |
| 64 | 800.196 MHz | 23.6 ppm |

The floating bank gave 468 ppm in the same run at 50 steps. The spread depends on the step because the integrator's error beats with the period when a cycle holds a near-whole number of steps (50.03 and 63.99 in the last two rows), and the mean frequency itself moves by 830 ppm between 50 and 64 steps. The off plates of xbank0 held their mean within 0.2 mV from 100 ns on, and after a start with the nodes at the rails they came within 10 mV of the line's level after about 11 ns for bits 0 and 1 and about 20 ns for bit 3. After a change from band 11 to band 15 at 60 ns, mid fell to 0.74 V and recovered within about 10 ns, the new off plates reached 0.87 V at 76 ns and 0.90 V at 84 ns, and the frequency was within 50 ppm of its final value about 20 ns after the change.

Effective capacitance of an off unit, from an .ac of one ring_bank with the node at vdd/2 and the hold lines at their levels (a unit is 9.24 fF at tt, 11.24 fF at ss and 7.52 fF at ff):

| Bit | 250 MHz | 600 MHz | 800 MHz | 800 MHz, ss | 800 MHz, ff | Floating bank, tt |
|---|---|---|---|---|---|---|
| 0 | 3.04 fF | 2.54 fF | 2.38 fF | 2.58 fF | 2.13 fF | 0.86 fF |
| 1 | 1.90 fF | 1.41 fF | 1.35 fF | 1.52 fF | 1.20 fF | 0.84 fF |
| 2 | 1.16 fF | 1.01 fF | 1.00 fF | 1.12 fF | 0.87 fF | 0.83 fF |
| 3 | 0.94 fF | 0.79 fF | 0.77 fF | 0.86 fF | 0.69 fF | 0.84 fF |

The floating bank's column has its plates at 0 V, where the operating point leaves them, and misses the diode's clamping. At 800 MHz the holds add 5.3, 7.7, 8.4 and 16.3 uS of conductance to a node for bits 0 to 3. In the ring at 105 C and 1.89 V (tt process, band 15, 1031 MHz) the charge per swing gave 2.70, 1.67, 1.17 and 0.96 fF a unit, conductance included, and the frequency was 1.0 % below the floating bank's 1042 MHz.

Hold current in the same run at 105 C and 1.89 V, cycle-averaged over 50 cycles from 150 ns:

| Bit | Peak at the plate end | Peak through the whole hold | Mean | Switch mean | Plate |
|---|---|---|---|---|---|
| 0 | 18.9 uA | 3.3 uA | -0.02 nA | +0.01 nA | 0.23 to 1.66 V |
| 1 | 17.8 uA | 7.6 uA | -0.05 nA | +0.03 nA | 0.17 to 1.77 V |
| 2 | 18.2 uA | 8.1 uA | -0.13 nA | +0.11 nA | 0.15 to 1.81 V |
| 3 | 16.9 uA | 16.5 uA | -0.06 nA | +0.03 nA | 0.13 to 1.84 V |

The peak at the plate end includes the edge current into the first leg's capacitance. The peak through the whole hold is the largest plate-to-mid voltage over the hold's resistance at 105 C.

The vco bench (`signoff sim signoff/traclk.toml vco --corner CORNER -j 1`), before from `ring_vco-vtoi-noise.md`:

| Figure | tt before | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|---|
| `fmax_mhz` | 1156.1 | 1143.2 | 862.9 | 850.8 | 1638.4 | 1626.1 |
| `fmin_mhz` | 385.4 | 385.3 | 279.3 | 279.3 | 560.2 | 560.2 |
| `overlap_pct` | 80.7 | 80.4 | 75.2 | 75.0 | 85.1 | 84.8 |
| `step_max_pct` | | 7.34 | | 8.15 | | 6.55 |
| `step_min_pct` | | 3.11 | | 3.30 | | 2.94 |
| `kvco_frac_per_v` | 0.513 | 0.508 | 0.450 | 0.447 | 0.578 | 0.572 |
| `ring_mw` | 4.00 | 4.14 | 3.00 | 3.18 | 5.37 | 5.42 |

The smallest step falls from the README's 3.70 % to 3.11 % at tt, because toggling bit 0 now moves 6.9 fF where it moved 8.4 fF. The steps alternate between toggles of bit 0 and of the higher bits (3.11, 4.20, 3.35, 4.90 % from band 0 upward at tt). The ring's power at the preset band rises by 0.14 mW at tt, over the 4 mW that the architecture gives it. The .ac conductance puts the holds' loss near 0.15 mW at band 11, and the buffer takes 0.02 mW.

`signoff sim signoff/traclk.toml ring_start --corner CORNER` gave `start_ok` = 1 at tt, ss and ff, with the slowest start at 15.8, 21.1 and 14.0 ns. `python3 -m traclk.noise --folder /tmp/runs/plates/noise_tt` gave 3.43 ps rms at tt (3.42 ps before), with the ring devices at 1.56 ps.
