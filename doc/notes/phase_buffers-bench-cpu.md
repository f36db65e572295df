# phase_buffers: the ring bench over its CPU budget

## Case
With the four-inverter buffers, the ring bench's 20 samples at tt took 785.5 s of CPU (user and system of `/usr/bin/time -v signoff sim signoff/traclk.toml ring --corner tt --samples 20 -j 1`), 35.8 to 44.9 s a sample, against the 600 s budgeted.

## Cause
A sample loads its deck in about 4 s, nearly all of it the expansion of the cells' device instances rather than the kit's models. It then reads the band at the narrow window's edges in 3 runs of 10 cycles at 25 ps, finds vtune in one or two more runs of the same length, and measures the spacing in 33 cycles at 10 ps. Every run holds its largest step from start to end, and a time point costs about 5 ms with the default sparse solver.

## Fix
The bench now works as follows:
- Its transients use KLU (`.options klu`), which takes 15 % less CPU a time point with the same edges.
- Each band reading is held after 6 cycles. A reading 1.5 % or more from 800 MHz is taken from those cycles, which run at most 0.3 % fast while the ring's bias settles, and the others run on to the 10 cycles of the search.
- No run searches for vtune. The spacing run starts at the secant through the kept band's two readings nearest 800 MHz, and is held after 9 cycles. vtune is then corrected from the period that those cycles tend to, by Aitken's extrapolation over three blocks of periods, and again from the measured cycles while they miss the tolerance, at most three times in all.
- The spacing run's measured cycles must now lie within 0.1 % of 800 MHz, where the run was allowed 0.3 % before.

The ring's frequency follows a step of vtune with a time constant of about three cycles, so the measured cycles start at least 7 cycles after the last correction, and never before cycle 16. The largest step stays at 10 ps. In samples 1, 13 and 17 it left the worst spacing within 0.01 to 0.04 ps of a 5 ps run, where 12.5 ps moved it by up to 0.10 ps.

Two hazards of held runs were met. A resumed run that reached its stop time was aborted with a time step too small, so every held run is held again before its stop time. A hold also adds a time point, which shifts every later point of the run, and that alone moved the mean deviation of one pair by up to 0.1 ps and the worst spacing by 0.015 ps.

The same 20 samples on the same netlist (schematic), with the previous bench and with this one:

| Sample | Spacing before (ps) | Spacing after (ps) | Frequency before (MHz) | Frequency after (MHz) | CPU before (s) | CPU after (s) |
|---|---|---|---|---|---|---|
| 1 | 4.1807 | 4.1444 | 800.188 | 799.989 | 36.6 | 25.4 |
| 2 | 4.2330 | 4.2359 | 800.724 | 799.699 | 35.8 | 25.9 |
| 3 | 5.9728 | 6.0022 | 800.538 | 799.904 | 36.3 | 25.2 |
| 4 | 4.4989 | 4.4927 | 800.584 | 799.961 | 40.4 | 25.6 |
| 5 | 4.3285 | 4.3305 | 800.544 | 799.730 | 40.2 | 24.5 |
| 6 | 2.9437 | 2.9412 | 800.721 | 799.904 | 41.6 | 24.5 |
| 7 | 1.7008 | 1.7744 | 801.043 | 799.665 | 44.9 | 27.4 |
| 8 | 7.2165 | 7.2537 | 800.630 | 799.854 | 36.1 | 27.5 |
| 9 | 3.2818 | 3.2904 | 800.931 | 799.808 | 42.9 | 26.9 |
| 10 | 3.1216 | 3.1105 | 800.836 | 799.864 | 36.2 | 25.2 |
| 11 | 5.5441 | 5.5605 | 800.696 | 799.859 | 36.9 | 27.3 |
| 12 | 5.7789 | 5.8342 | 800.544 | 799.790 | 43.0 | 30.2 |
| 13 | 6.4122 | 6.4361 | 800.975 | 799.909 | 37.7 | 27.5 |
| 14 | 3.9825 | 3.9942 | 800.543 | 799.787 | 36.2 | 26.2 |
| 15 | 5.4459 | 5.4822 | 800.436 | 799.921 | 37.0 | 26.4 |
| 16 | 6.2764 | 6.2535 | 800.380 | 799.822 | 43.3 | 29.4 |
| 17 | 7.9156 | 7.9238 | 800.637 | 799.788 | 40.3 | 26.4 |
| 18 | 4.2062 | 4.2477 | 801.067 | 799.723 | 37.7 | 31.9 |
| 19 | 3.2247 | 3.2405 | 801.759 | 799.724 | 37.4 | 30.8 |
| 20 | 5.5955 | 5.6161 | 800.955 | 799.818 | 39.8 | 38.5 |

Both benches kept band 12 in every sample. The spacing moved by at most 0.074 ps (sample 7, whose frequency moved by 0.17 %), and the ring's own error and the buffers' spread by at most 0.08 and 0.02 ps. The search took 3 runs a sample where it took 4 or 5, and the 20 samples took 557.3 s of CPU in all (9 min 18 s of wall time), against 785.5 s. The CPU of one sample is the bench's own `cpu_s`. Both runs shared the machine with other work, which moved a sample's CPU by up to about 10 s (sample 20).
