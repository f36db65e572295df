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

RESULTS_TABLE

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

RUNTIME_TABLE

## Documents

- `doc/design_review.rst`: the findings of the design review and what covers each.
- `doc/receiver.md`: the receiver and what changed from its source design.
- `doc/control_logic.md` and `doc/model.md`: rules for the parts not built yet.
- `doc/notes/`: design failures met on the way, each with its cause and fix.
