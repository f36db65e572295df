# charge_pump: simulation time of the pump bench

## Case
The `pump` bench took 1,650 s of CPU with its three corners and 20 mismatch samples, against 400 s in the budget: 83, 65 and 111 s at tt, ss and ff, and 1,390 s for the 20 samples at tt, about 70 s each. Each was measured with `/usr/bin/time -v signoff sim signoff/traclk.toml pump` (`--samples 0 -j 1` at each corner, `--corner tt --samples 20 -j 1` for the samples) on the schematic, on a machine shared with other jobs.

## Cause
The deck runs four lock runs of 130 ns at reltol 1e-4, then the ring runs that give the VCO gain. At tt the lock runs took 45 s and the ring runs 21 s. In a lock run the matrix load takes about 70 % of the time, and the ring, held off with its buffers and loads, doubles the load time of an iteration although it never switches: the same lock run took 3.6 s without them against 9.0 s with them (scratch runs only, since the ring is the filter's real load). Every mismatch sample also ran the ring search, although only the spur uses the ring's gain and no sample judges the spur.

## Fix
The transients use KLU, and a mismatch sample skips the ring runs, so it prints no spur and no VCO gain. A sample then took 38 s against 65 s when both decks were run back to back, and the corners 56, 62 and 93 s. The 20 samples took 790 s. The figures of every corner moved by less than the scatter of the method (`doc/notes/charge_pump-lock-bench-accuracy.md`): the static phase error by at most 0.011 ps and the spur by at most 0.01 dB. The samples moved by up to 1.6 ps, where one of the four averaged cycles of a run jumped by 0.1 fC.

The bench still takes about 1,000 s, two and a half times its budget. The cost is the 80 lock runs of the samples, each with the held-off ring as the filter's load.

Two other changes were tried and dropped. The ring's buffers and loads were placed under `.if (mode == 1)`, which would have taken about 13 % off each lock run, but any `.if` in a deck that loads the kit's models makes ngspice 45 stop on undefined parameters of those models (`rrdl`, `cp1f`). A largest step of 200 ps instead of 100 ps saved 8 % of the deck and moved the pump gain by 2.6 % at tt, so the lock runs keep 100 ps.
