# charge_pump: pump gain through the pfd below the pump current

## Case
The `pump` bench measures the pump gain as the change in charge per cycle for a feedback edge 0.2 ns late. With the present switches it reads 22.0 uA at tt, 18.1 uA at ss and 27.8 uA at ff, against 26.5, 21.5 and 33.2 uA of DC current at code 16 from the `charge_pump` bench. The first pump read about 5 % below its DC current.

## Cause
A one-sided pulse moves vctrl by several millivolts across C2. psrc and nsrc follow vctrl while connected to it and return to vrep afterwards, so part of each extra pulse charge goes to vrep. The share grows with the capacitance of psrc and nsrc, which the transmission gates raised.

## Fix
None in the circuit. The loop gain is lower by 16 to 17 % at every corner, so the spread of the loop product is unchanged.

The loop model now takes its pump gain through the PFD. The model's fit runs the pump bench's lock circuit at the corner (PFD driven through two inverters a side, code 16, vctrl at mid, the stopped ring on the filter), aligned and with the feedback edge 0.2 ns late, and reads the change in charge per cycle with the pump bench's own measurement code. The model's unit currents are scaled so that code 16 gives that gain, with the DC ratio of up to down kept. In the model bench at tt (schematic) the gain is 22.05 uA against 26.52 uA of mean DC current at code 16, so the units fall from 1.698 and 1.659 uA to 1.394 and 1.362 uA (0.821 of the DC units, which average codes 12 and 16), and the loop product from 0.0148 to 0.0126. The bandwidth moves from 2.36 to 2.87 MHz to 1.93 to 2.31 MHz over N = 12 to 16, the smallest phase margin from 61.3 to 60.4 deg, and the jitter estimate from 3.45 to 3.81 ps, all still inside their rows. In the loop bench at tt the model's step response now follows the transistor step run within 31 ps over 20 cycles, and `step_error_pct` falls from 15.4 to 3.5 %. The ss and ff corners were not run with the new fit.
