# charge_pump: preset settles C1 in more than 2 us at ss

## Case
The `charge_pump` bench presets the loop filter from 0.45 V to vmid. C1 comes within 10 mV of vmid after 2.32 us at ss (`preset_cap_us`), against 2 us in the plan, and after 1.73 us at tt and 1.27 us at ff. The first pump took 2.25 us at ss.

## Cause
C1 charges through R1, which at ss is 21.2 kohm (from the bench's probe), and C1 is high as well, so the time constant is about 0.47 us. From a 0.38 V step to within 10 mV takes 3.6 time constants, 1.7 us, even from an ideal source at vctrl. The buffer adds its slew at 30 to 40 uA into the 20 pF. The folded-cascode buffer first sourced only its 16 uA top current, which gave 2.49 us.

## Fix
The top sources of the buffer are doubled during preset, with the tails, which brought ss back to 2.2 to 2.3 us. Reaching 2 us at ss needs more than the pump can give through R1, for example a switch across R1 during preset in the loop filter, so the plan's figure is still missed.
