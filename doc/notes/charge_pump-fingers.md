# charge_pump: repeated unit instances made the loop too slow

## Case
The first pump wrote its binary arrays, references and buffer tails as repeated unit
instances, 206 MOSFETs in all. A 100 ns slice of the loop with the pump, bias and
comparators on transistors and the other blocks behavioural took 159 s of CPU at tt, about
1.6 s for each nanosecond, nearly all of it in device evaluation.

## Cause
Each kit MOSFET is a BSIM4 instance that ngspice evaluates at every Newton iteration of every
time point, whether or not it switches. Sixteen equal units in parallel cost sixteen times
one device of the same total width.

## Fix
Equal units with the same terminals were written as one device with their total width and a
finger count (for example `w=128 l=2 nf=16`) and the summed junction areas, which leaves 83
MOSFETs. ngspice picks the kit's model bin from the total width, so the figures moved
slightly: at code 16 the worst up/down mismatch is 0.51 % at tt, 1.41 % at ss and 1.09 % at
ff (0.54, 1.15 and 0.41 % before), and the currents are within 0.1 %. One nfet of w=4 l=1
falls in a kit bin whose dsub is negative, which ngspice refuses, so bit 1 of the down array
stays as two units.
