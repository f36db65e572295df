# charge_pump: static phase error under device mismatch

## Case
The first seeded mismatch run of the `pump` bench (`signoff sim signoff/traclk.toml pump --corner tt --samples 20 -j 2`, stopped after three samples) read 41.3, 21.2 and 36.1 ps, against 1.6 ps without mismatch. In the first sample the pump put 1.0 fC a cycle into the filter at mid range, and vrep sat 4.6 mV above vctrl.

## Cause
Three mechanisms added up, found by rerunning single samples with ammeters on the switches and with vrep forced to vctrl:

| Mechanism | Share in the sample |
|---|---|
| The true and complement switch gates crossed 11 to 15 ps apart, since the local buffers' rise and fall delays differ, so each transmission gate's window was a blend of its nfet and pfet windows that mismatch in the gates moved | about 0.4 fC |
| The difference of the dump currents into vrep, divided by the buffer's transconductance, set vrep off vctrl, and psrc and nsrc (about 85 fF together) shared that offset at every switching | 0.26 fC |
| Up and down current mismatch over the 190 ps overlap of the pulses | 0.08 fC |

The third sample had 3.6 % between the up and down currents. With the second mechanism that alone gave about 27 ps, since a current difference costs its overlap (0.19 ns) once directly and again (0.43 ns) through vrep.

## Fix
Weak cross-coupled inverter pairs hold each true and complement gate together, and the first driver stages are wider. The buffer's tails were doubled to twelve units and its input pairs to 16/2 um and 32/2 um. The nmos mirror units (reference, up-reference copy and down array) went from 2/1 um to 4/2 um, which quarters their mismatch variance. With the cross-coupled pairs and the buffer, the first three samples read 14.4, 19.8 and 41.4 ps, and with the larger nmos units 13.8, 17.3 and 29.2 ps. The bench also starts the pfd idle, since one sample's operating point held dn asserted.

The 20 samples at tt (`signoff sim signoff/traclk.toml pump --corner tt --samples 20 -j 2`, schematic) read 5.2 to 29.7 ps, with 4.8 ps without mismatch:

| Figure | Least | Greatest | Sigma |
|---|---|---|---|
| `phase_error_ps` | 5.2 | 29.7 | 7.9 |
| `error_ps_0p55` | -14.8 | 29.7 | 13.0 |
| `error_ps_0p875` | -13.8 | 25.8 | 11.2 |
| `error_ps_1p20` | -20.7 | 25.6 | 10.9 |
| `vrep_error_mv_0p875` | 0.25 | 5.0 | 1.5 |

The spread is about 11 ps (one sigma) at each control voltage, so 3 sigma is about 33 ps against the 8 ps that the static phase error budget gives to pump mismatch. Most of it is still the up and down current mismatch acting through vrep, which more buffer current or less capacitance on psrc and nsrc would reduce.
