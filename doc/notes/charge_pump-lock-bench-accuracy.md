# charge_pump: net charge of the lock bench depends on the time step

## Case
The first `pump` deck gave a net charge of -1.32 fC a cycle at ss and mid range with a 50 ps step limit, -0.44 fC with 20 ps and -0.52 fC with 10 ps. Later, with a 100 ps limit, single cycles of one mismatch sample scattered by 0.1 fC about their mean, and the settling check refused the run.

## Cause
Each pulse carries about 5 fC and the net charge is a tenth of that, so it needs each pulse to within about 1 %. The default reltol of 1e-3 lets the transient of the switch currents vary with the step. The scatter comes from the ammeter current, which rings from one time point to the next around each clock edge, including the falling edges that the pfd ignores. Where the integration window ended on a falling edge, a single cycle could move by 0.1 fC.

## Fix
The deck sets reltol to 1e-4. With it a 50 ps and a 20 ps step limit agree within 0.01 fC at ss, and 100 ps and 50 ps within 0.013 fC at tt, so the lock runs use 100 ps. The window of whole cycles starts a quarter period before a rising edge, clear of both clock edges, and the figures are the mean of four cycles after two. The settling check accepts a spread of 0.3 fC plus 10 % between cycles, which the scatter stays within and a run still recovering from its start does not. The ring runs go back to reltol 1e-3.

Later, reltol 1e-4 itself turned out to be unconverged: runs at 1e-5 and 1e-6 put the net charge at tt and 0.55 V at -0.207 fC against -0.102, whatever the step limit, and the bench moved to 2e-5 with shorter windows (`charge_pump-lock-bench-cpu.md`).
