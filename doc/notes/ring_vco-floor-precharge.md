# ring_vco: floor precharge at a restart and at low supply

## Case
The follower that precharges the floor filter while `en` is low (`bias-real-loads.md`) failed
twice on its way in, in the bias bench and in scratch decks of the running ring, schematic.

1. With standard-threshold pass devices of 0.5/0.5 um, the floor gate stayed 3 to 17 mV below
   the bias line at -40 C and 1.71 V at every corner, and still moving when ring_en rose.
2. With the follower engaged directly by `en`, a restart's 80 ns low pulse on a running ring
   pulled the floor gate down by 14 to 17 mV at tt, ss with -40 C, and ff, and left it there.

## Cause
1. The bias line sits at about 1.15 V at -40 C. From a 1.71 V supply the nfet of the pass
   gate had 0.56 V of gate drive and the pfet was near its own threshold, so the gate's
   resistance and the 20 pF formed a time constant near 0.8 us.
2. A cold follower starts with its mirror off. Until the mirror's 2 pF of gates has come down,
   the diode side of the pair sinks half of the tail current from its output, and the pass
   gate hands that to the filter capacitor.

## Fix
1. The pass gate is lvt, 2/0.5 um nfet and 4/0.5 um pfet, and the park device on the output
   a 0.5/0.5 um lvt pfet. The remaining error at ring_en is the follower's own offset, -3.44
   to 3.33 mV over the corners and ends (`floor_offset_mv`).
2. A slow pull-up of 0.42/10 um on 0.2 pF delays the follower's engagement by about 110 ns at
   ff and 250 ns at ss with -40 C after en falls, and en rising clears it at once. In the same
   scratch deck the floor gate now moves by at most 0.1 mV during the 80 ns pulse and
   0.02 mV after it at every case tried, and the start is unchanged, since en is low from
   power-up.
