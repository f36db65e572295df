# traclk

traclk is the clock and strobe-timing PLL of a DRAM PHY on SKY130. It takes a 50 MHz
differential sine from the board and synthesises 600 to 800 MHz in 50 MHz steps (N = 12 to
16), with eight phases 45 degrees apart for DQS and DQ placement, over 1.71 to 1.89 V and
-40 to 105 C. Every analog block is a hand-written transistor-level SPICE subcircuit on the
sky130A PDK.

```
 refp/refn --> receiver --ref--> pfd --up/dn--> charge_pump --vctrl--> loop_filter --vtune--> ring_vco --> phase_buffers --> ck0..ck7
                                  ^                 | vrep                                       ^ band[3:0]        |
                                  |                 v                                            |                  |
                                  +----- fb ---- divider (Vaucher 2/3 x4) <-----------------------------------------+ ck0
   bias --> charge_pump, ring_vco          window_comparator (vrep against the ladder, clocked by ref) --> lo, hi
```

The self-biased receiver squares the reference. A nine-NAND tri-state PFD compares it with
the divided clock and steers a current-steering charge pump, whose replica node is held at
vctrl by a unity-gain buffer. A third-order passive filter of res_high_po and cap_mim_m3_1
tunes a four-stage latch-coupled pseudo-differential ring with a 4-bit MIM band bank. The
pump's unit current and the ring's V-to-I gain are both referred to res_high_po and to a
fraction of the supply, so the loop gain rests on resistor ratios. Two clocked comparators
watch the replica node against a supply ladder for the band search and the drift monitor.

## Results

Every figure below is from the schematics, with estimated wire loads and no extracted
layout. The sign-off run is `signoff run signoff/traclk.toml` under `make check`, as CI runs
it (run S below). The limits are the specification's.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency of band 0 between the drift taps (`fmin_mhz`) | at most 600 MHz | 381.2 | 270.5 | 575.2 | S, `vco` |
| Highest frequency of band 15 between the drift taps (`fmax_mhz`) | at least 800 MHz | 1156.8 | 854.1 | 1671.8 | S, `vco` |
| Least overlap of adjacent bands (`overlap_pct`) | at least 15 % | 81.2 | 76.7 | 84.8 | S, `vco` |
| Largest and smallest band step at 0.875 V | 3.7 to 7.5 % (plan) | 7.32, 3.70 | 8.45, 3.95 | 6.24, 3.44 | S, `vco` |
| Band 0 at vtune = 0 (`f_vtune0_mhz`) | oscillates | 317.6 | 231.9 | 460.6 | S, `vco` |
| Band 8 at 0.875 V (`f_fixed_mhz`) | ff over ss below 1.8 (plan) | 662.8 | 482.9 | 965.7 | S, `vco`: ratio 2.00, missed |
| Ring start from the latched state (`start_ns`) | within 100 ns | 17.4 | 23.2 | 12.2 | S, `ring_start` |
| Loop locked (`locked`) | 1 | 1 | 1 | 1 | S, `loop`, both runs |
| Static phase error (`phase_error_ps`) | at most 40 ps | 8.5 | 12.8 | 9.4 | S, `loop`, settling run |
| Power at 800 MHz (`power_mw`) | at most 20 mW, tt only | 6.40 | 5.14 | 8.34 | S, `loop`, transistor run |
| Loop product, unit pump current x R1 x fractional gain | within 20 % of its mean | 0.0159 | 0.0143 (-10 %) | 0.0175 (+10 %) | S, `loop` |
| Whole transistor loop, 2 us: locked, static phase error, power | | 1, 20.4 ps, 6.40 mW | not run | not run | F |

Run S: `make check` on a clean clone of the code in this commit (2026-12-20). Run F: `make loop-full
CORNER=tt`, the whole transistor loop at N = 16 for 2 us, run once outside CI from an
earlier start of the same cells (the ring enabled 5 ns into the run, the PFD and divider
from their operating point), which added about 1 ns to the first feedback periods. Its
phase error is plotted in `doc/lock_transient.png`, made by `doc/plots/lock_transient.py`
from the run's `edges.txt`.

The loop bench's `locked` needs both of the specification's runs: the settling run locks
(every error of the last 20 cycles within 100 ps and every period within 0.1 %), and the
ten transistor cycles count 16 oscillator cycles in every feedback period and pump vctrl up
at the first comparison, with the feedback 100 ps late. The static phase error is the
settling run's, and the power is the transistor run's over its last five cycles.

Not built yet, and listed in `signoff/pending`: the control logic, the loop model with its
bandwidth, margin, jitter, ramp and agreement rows, the receiver's `crc` bench, the ring's
mismatch bench, the pump's spur bench, the logic's flow, the layout and the four faults.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | Sign-off of every row of the specification at every corner. Only a run whose last line reads SIGNOFF PASS is signed off. |
| ngspice 45 | All circuit simulation, one thread a run |
| Python 3 with NumPy and pytest | Benches and measurement code |
| sky130A in `$PDK_ROOT` | Device models and the kit inverter used as a phase load |

## Setting up

The typical loop, on transistors:

    make loop CORNER=tt

The tests of the measurement code:

    make test

`make check` runs the tests, then `signoff run` on each configuration in `signoff/`, and
prints `signoff/pending`. CI (`.ci/run`) installs what it uses and runs `make check`.

## Blocks

| Cell | Ports | Function |
|---|---|---|
| `receiver` | `inp inn out vdd vss` | Self-biased complementary amplifier and two inverters |
| `pfd` | `ref fb up upb dn dnb vdd vss` | Nine-NAND tri-state PFD, inverter delay in the reset path |
| `charge_pump` | `up upb dn dnb code4..code0 preset vmid ibias vctrl vrep vdd vss` | Current-steering pump, unit 1.67 uA, unity-gain replica buffer, preset to vmid |
| `loop_filter` | `vctrl vtune vss` | R1 18 kohm and C1 20 pF, C2 0.3 pF, R3 10 kohm and C3 0.2 pF |
| `ring_vco` | `vtune band3..band0 ibias en r0..r7 vdd vss` | Four-stage ring, V-to-I, 4-bit band bank (band 15 fastest) |
| `phase_buffers` | `r0..r7 ck0..ck7 vdd vss` | Inverter chains with equal loads on every phase |
| `divider` | `clk ratio4..ratio0 fb vdd vss` | Four TSPC 2/3 cells with range extension, ratio 8 to 31 |
| `bias` | `en ibias_pump ibias_ring vdd vss` | Beta multiplier and supply-over-resistor references |
| `window_comparator` | `vrep clk mode lo hi vmid vdd vss` | Two clocked comparators, res_high_po ladder and tap select |

`spice/traclk.spice` joins the nine cells. Its control inputs (`bias_en`, `ring_en`, `preset`,
`mode`, `band3..band0`, `code4..code0`, `ratio4..ratio0`) come from the control logic, and
`ref`, `fb`, `lo` and `hi` go back to it. Buses are separate nodes, most significant bit
first. Benches load each phase with 50 fF and one `sky130_fd_sc_hd__inv_1`.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| `vco` | Ring, buffers and bias, every band between the drift taps at the corner's supply | `fmin_mhz`, `fmax_mhz`, `overlap_pct`, `step_max_pct`, `f_vtune0_mhz`, `f_fixed_mhz` |
| `loop` | Oscillator gain and pump current from the cells, then the whole transistor loop | `locked`, `phase_error_ps`, `power_mw`, `loop_product` |
| `ring_start` | Ring start-up from its latched state | `start_ok`, `start_ns` |
| block benches | One deck per block under `benches/blocks/`, run with `signoff sim` | see each deck |

The loop bench runs N = 16 from the preset band, code and vctrl, with the reference as a
50 MHz sine of 400 mV peak differential at 0.9 V common mode through 50 ohm per side, and
the first feedback edge 1 ns after the first reference edge at the PFD. It runs 2 us.
Static phase error is the size of the mean time from the reference's rising edge to the
feedback's over the last 20 reference cycles. The loop is locked when every one of those
errors is within 100 ps and every feedback period within 0.1 % of the reference period.

## Run time

The transistor loop holds about 640 MOSFETs (610 in the cells, the rest in the kit inverters
that load the phases). Its time step is held at the 20 ps largest
step (50 points per nanosecond, measured on a 100 ns slice at tt), and each point costs
about 28 ms of CPU, so the whole loop takes about 1.4 s of CPU a nanosecond. The 2 us run at
tt (run F) took 3,203 s, 53 minutes, on one thread with other simulations sharing the
machine. That is over the 30 minutes a corner that the specification allows, so the loop
bench uses the specification's two runs in its place at every corner.

| Corner | Settling run | Ten transistor cycles | Whole `loop` bench |
|---|---|---|---|
| tt | 721 s | 319 s | about 20 minutes |
| ss | 679 s | 328 s | about 19 minutes |
| ff | 682 s | 343 s | about 20 minutes |

The bench's `minutes` is 30. The `vco` bench takes 3 to 8 minutes a corner and its
`minutes` is 15. `signoff run` runs the corners side by side, so `make check` took 25 minutes on 8 cores
(run S).

## How the loop was closed

The loop was first closed at tt around the behavioural stand-ins of `model/blocks.spice`,
with the real filter, and the blocks were then swapped for their transistors one at a time
(`benches/loop.py --models`, 2 us, N = 16, feedback 1 ns late, schematic).

| Transistor blocks | Locked | Static phase error |
|---|---|---|
| filter only | yes | 0.3 ps |
| receiver | yes | 1.6 ps |
| receiver, PFD | yes | 8.8 ps |
| receiver, PFD, divider | yes, after the fix in `doc/notes/loop-operating-point.md` | 11.1 ps |
| receiver, PFD, pump, bias, comparators | yes | 25.0 ps |
| all nine (run F) | yes | 20.4 ps |

## Documents

- `doc/design_review.rst`: the findings of the design review and what covers each.
- `doc/receiver.md`: the receiver and what changed from its source design.
- `doc/control_logic.md` and `doc/model.md`: rules for the parts not built yet.
- `doc/notes/`: design failures met on the way, each with its cause and fix.
