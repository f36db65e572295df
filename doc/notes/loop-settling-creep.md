# loop: settling run still moving when its error was averaged

## Case
The settling run of the loop bench ran a fixed 2 us and averaged the error of its last 20
cycles. In a 3 us run at ss (schematic, behavioural oscillator and divider) the error
undershoots to -107 ps at 0.4 us and then climbs for the rest of the run, through 15.6 ps
at 2.0 us to 17.6 ps at 2.9 us. The mean of the last ten cycles at 2 us still moved 3.1 ps
from the ten before. In the same run at ff the error creeps from -11 ps at 0.8 us to
-0.3 ps at 1.6 us, then rises to +12 ps within six cycles and holds 11.7 ps to the end.

## Cause
At ss the loop is overdamped (damping factor about 1.1 from the measured pump current,
R1, C1 and oscillator gain), so a linear model of the loop has a slow closed-loop pole at
about 0.32 us, close to R1 C1. The linear model accounts for the undershoot and most of
the climb. The rest comes from the PFD and pump, whose offset moves once the feedback
turns late. At ss the run's lead over the linear model grows from about 13 ps to 17.7 ps
after the error crosses zero near 1.2 us, and the loop settles that change through the
same slow pole. At ff the net charge stays small while the feedback is up to 10 ps early,
so the error creeps, and during the creep the ten-cycle means agree within 2 ps (1.2 ps at
1.4 us) while the error is still 15 ps from its final value.

The loop at ff also has more than one settled state. A run stopped at 2.0 us and resumed
in ngspice, which moved the next edge by about 0.1 ps, left 11.9 ps for 7.4 ps within five
cycles and stayed there, while the same run without the stop held 11.8 ps to 2.4 us. The
UP and DN pulses at the PFD outputs were 169.4 ps and 150.0 ps wide in the 11.8 ps state.
Both effects belong to the PFD and pump and are not changed here.

## Fix
The settling run lasts 2.4 us, and the bench takes the mean of its last ten cycles less
the mean of the ten before from the edges, prints it as `settle_drift_ps`, and counts a
run whose drift is over 2 ps as not locked. A stop-and-resume check inside ngspice could
have ended the run as soon as it settled, but the resume nudges the loop as above, so the
run has one fixed length.

With the cells of the final bench run (`python3 benches/loop.py` in the environment that
`signoff sim signoff/traclk.toml loop` sets, schematic) the drift of the settling run was:

| Corner | At 2.0 us | At 2.2 us | At 2.4 us | Mean of the last ten cycles |
|---|---|---|---|---|
| tt | 0.49 ps | 0.18 ps | 0.06 ps | -2.53 ps |
| ss | 2.32 ps | 1.30 ps | 0.69 ps | -3.81 ps |
| ff | -0.02 ps | 0.03 ps | -0.13 ps | -14.53 ps |
