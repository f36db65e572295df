# bias: start with the real pump and ring loads

## Case
The bias bench loaded the pump output with six diode-connected nfets and the ring output with
one, and `bias_start` read 286, 329 and 241 ns at tt, ss and ff. The bench now loads the bias
with the pump at code 16 and its filter, and with the ring's bias input at band 8, and drives
`bias_en`, `preset` and `ring_en` as the sequencer does (preset 64 and ring_en 192 reference
cycles after bias_en). With the ring as it was, `signoff sim signoff/traclk.toml bias` on the
schematic gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| `start_ns` | 1020 | 1179 | 795 |
| ring current within 2 % (`ring_start_ns`) | 1020 | 1179 | 795 |
| pump current within 2 % (`pump_start_ns`) | 846 | 336 | 677 |
| floor gate within 4 mV (`floor_ns`) | 3752 | never before ring_en | 3319 |

## Cause
While `en` is low the ring shorted its 2 Mohm floor filter, which put the filter's 20 pF on
the bias line. The bias's ring output, about 20 uA, took about 1.2 us to charge it to the
line's 1.17 V, and the rest settled through the input diode's 41 kohm, a time constant of
about 0.8 us. The ring current drifted by 5 % over that time as the output mirror's drain
rose, and the floor gate was still 5 to 103 mV from its final value when ring_en rose at ss
and at -40 C with 1.71 V.

The pump current has a second cause of its own. When the pump is first biased, its replica
buffer drives vrep to ground and back up to vctrl, and the cascodes on its bias input
(`xbbcasa`, `xbbcasb`) couple the 1.3 V swings of their sources into that input. At most
corners the input current leaves the 2 % band for about 3 ns each time, the last when vrep
reaches vctrl, up to 0.85 us after bias_en. The bias output itself is settled by then.

## Fix
The short across the filter is gone. While `en` is low a follower copies the bias line onto
the filter capacitor through a pass gate (`xprecharge*` in `ring_vco.spice`). It carries
three ibias units only while it is engaged and nothing while the ring runs, and the filter's
resistors and capacitor are unchanged. The follower engages only after en has been low for a
few hundred nanoseconds, since a first version that engaged at once pulled the floor gate
down by 14 to 17 mV during a restart's 80 ns pulse. Its offset is the floor gate's error when
ring_en rises, and it relaxes to the bias line through the filter afterwards.

From `signoff sim signoff/traclk.toml bias --corner C -j 1` with the ring as it now is, on
the schematic:

| Figure | tt | ss | ff | range over the `at` ends |
|---|---|---|---|---|
| `ring_start_ns` | 285 | 327 | 241 | 190 to 463 |
| `floor_ns` | 1023 | 1439 | 693 | 693 to 1639 (ss, -40 C, 1.71 V) |
| `floor_offset_mv` | -0.11 | 0.22 | -0.15 | -3.44 to 3.33 |
| `floor_step_mv` at ring_en | 0.19 | 0.19 | 0.21 | 0.10 to 0.34 |
| `start_ns` (`bias_start`) | 846 | 336 | 677 | 209 to 853 |

`ring_floor_start` holds the floor gate within 4 mV of its final value, about 0.7 % of the
floor current, within 1.92 us of bias_en. In a scratch deck of the running ring with its
buffers and bias (band 8, vtune 0.875 V, en low from 20 to 100 ns, schematic), the floor gate
moved by at most 0.1 mV during the pulse and 0.02 mV after it at tt, ss with -40 C, ff, and
ff with 105 C and 1.71 V. `signoff sim signoff/traclk.toml vco --corner tt` gave the same
385.6 and 1142.7 MHz and 4.14 mW as run T. The precharge adds 13 transistors, a resistor and
a capacitor to the ring, which cost about 7 % more CPU in that bench (126 s against 117 s,
one run each).

`bias_start` was then still missed at tt (846 ns), ff (677 ns) and at the cold ends of every
corner (750 to 853 ns), against 640 ns, by the pump's own start above. The pump's start is
mended in the pump (`charge_pump-start-up.md`), and the row now reads 324, 379 and 266 ns at
tt, ss and ff and at most 491 ns over the `at` sweep.

The bench integrates with gear, since trap left a ringing error of a few percent on the
currents read through the sense sources, which at ff made the pump current look 2 % off
until the preset.
