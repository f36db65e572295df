# charge_pump: pump gain through the pfd below the pump current

## Case
The `pump` bench measures the pump gain as the change in charge per cycle for a feedback edge 0.2 ns late. With the present switches it reads 22.0 uA at tt, 18.1 uA at ss and 27.8 uA at ff, against 26.5, 21.5 and 33.2 uA of DC current at code 16 from the `charge_pump` bench. The first pump read about 5 % below its DC current.

## Cause
A one-sided pulse moves vctrl by several millivolts across C2. psrc and nsrc follow vctrl while connected to it and return to vrep afterwards, so part of each extra pulse charge goes to vrep. The share grows with the capacitance of psrc and nsrc, which the transmission gates raised.

## Fix
None in the circuit. The loop gain is lower by 16 to 17 % at every corner, so the spread of the loop product is unchanged, but the loop model should take its pump gain from `pump.pump_ua` rather than from the DC current.
