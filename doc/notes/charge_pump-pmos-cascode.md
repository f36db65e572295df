# charge_pump: up current high at ff, 105 C, 1.71 V

## Case
At the fast-hot crossing (ff, 105 C, 1.71 V) the first cascoded pump gave an up current 3.3 to 4.3 % above the down current over the whole control range (`mismatch_pct` = 4.28), while tt, ss and ff were within 1.7 %.

## Cause
The PMOS cascodes were pfet_01v8_lvt 4/0.5. At fast-hot their gate drive fell to about 0.3 V, so the reference cascode, whose drain sits one resistor drop above its gate, had only 0.11 V across it and sat at the edge of saturation, while the output cascode had 0.4 to 1 V. With short channels the two cascodes then took different gate-source voltages at the same current, and the bottom devices, which run at about 0.1 V, copied that difference into the current. The low-threshold steering switches added a smaller share, which fits leakage from vrep, since vrep slews far from vctrl in the static test.

## Fix
The PMOS units were made 8/2 and the cascodes 4/2, both pfet_01v8_lvt, which brought fast-hot to 3.0 %. Standard-threshold steering switches then gave 2.6 %. A shorter PMOS reference resistor (68 um) was tried to give the reference cascode more room. It made slow-cold worse (bottom devices in triode at 0.10 V, 3.7 % at 0.45 V), so the resistor stays at 91 um. Fast-hot ends at 2.7 % and slow-cold at 2.3 %.
