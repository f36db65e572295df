# charge_pump: the replica buffer pulls vrep to ground at start-up

## Case
The pump's pmos bias lines, vbp for the bottom devices and vcp for the cascodes, come from the
up reference, where four nmos units draw their current through the pmos wide-swing diode
(`xpbref`, `xpcref`, `xrp`). Besides the up array they bias the replica buffer's top sources,
pmos tail and preset boost devices. vbn is the input diode's own node.

With the bias bench loading the bias with the real pump (`doc/notes/bias-real-loads.md`),
`bias_start` missed its 640 ns at tt and ff and at the cold ends of every corner. Each miss was
the pump's input current (`pump_start_ns`), while the bias's ring output (`ring_start_ns`)
settled within 191 to 463 ns. The figures of every point are in the table under Fix.

## Cause
The reference's four units, 6.6 uA at tt by the `charge_pump` bench's unit current, must
discharge about 1,250 um2 of pmos gate on vbp at code 16 and 420 um2 on vcp. vbn follows the
input current, so the buffer's nmos tail and bottom mirror run as soon as ibias flows, while
its top sources wait for vbp and vcp. Able only to sink, the buffer pulled vrep from its
resting level (1.37 V at tt, hand runs below) to 0.12 V, and brought it back to vctrl at about
15 uA into its 5 pF once the top sources came on. On the way the sources of the bottom cascodes
(`bpbota`, `bpbotb`) swung by up to 1.5 V, and the gate capacitance of `xbbcasa` and `xbbcasb`
coupled each swing into ibias. The last swing, when vrep reached vctrl, moved the input current
out of the 2 % band 0.68 to 0.85 us after `bias_en`.

The times below are from the bias bench's deck run by hand with waveforms written (with
signoff's start-up file, schematic), each measured from `bias_en` to the last time the node
was more than 10 mV from its value just before the preset. At tt, vctrl was held at 0.9 V by an initial
condition in both runs, since the off-state operating point puts it at 0.90 V before the fix
and 1.60 V after. At ss with -40 C and 1.71 V it rests at 0.86 V in both.

| Figure | tt before | tt after | ss, -40 C, 1.71 V before | after |
|---|---|---|---|---|
| vbn settled (ns) | 299 | 317 | 450 | 454 |
| vbp settled (ns) | 771 | 352 | 859 | 614 |
| vcp settled (ns) | 877 | 430 | 908 | 664 |
| lowest vrep (V) | 0.12 | 0.88 | 0.46 | 0.76 |
| vrep within 10 mV of vctrl (ns) | 877 | 490 | not before the preset | not before the preset |
| `start_ns` (ns) | 846 | 321 | 828 | 491 |

## Fix
Two lvt pmos pulls take vbp (`xkickbp`, 2/0.5 um) and vcp (`xkickcp`, 1/0.5 um) towards
ground as soon as vbn rises. Their gate (`kick`) is the drain of a pmos copy on vbp of one and
a half units (`xkicksense`, 12/2 um) against one nmos unit on vbn (`xkicksink`, 4/2 um). Before
the input current flows, the sink is off and kick is high. As vbn rises the sink pulls kick
down, and once the copy carries two thirds of its final current it lifts kick again to within
0.1 V of vdd. In use the pulls' gates are then 0.32 to 0.71 V above vbp and 0.52 to
0.91 V above vcp over every point of the bias bench, and vbp at ff, 105 C was the same within
10 uV with and without them. The copy and sink draw one unit from the supply, which adds
3.5 uW to the pump at tt. The group is placed last among the cell's devices, so that the
mismatch samples draw the same values for every other device and stay comparable one by one.

From `signoff sim signoff/traclk.toml bias --corner C -j 1`, on the schematic, before (commit
7e87824) and after the fix:

| Corner | Temperature, supply | `start_ns` before | after | `ring_start_ns` |
|---|---|---|---|---|
| tt | 27 C, 1.80 V | 846 | 324 | 285 |
| tt | -40 C, 1.71 V | 853 | 385 | 353 |
| tt | -40 C, 1.89 V | 750 | 340 | 320 |
| tt | 105 C, 1.71 V | 266 | 298 | 261 |
| tt | 105 C, 1.89 V | 247 | 272 | 243 |
| ss | 105 C, 1.71 V | 336 | 379 | 328 |
| ss | -40 C, 1.71 V | 828 | 491 | 463 |
| ss | -40 C, 1.89 V | 849 | 431 | 417 |
| ss | 105 C, 1.89 V | 312 | 344 | 307 |
| ff | -40 C, 1.89 V | 677 | 266 | 241 |
| ff | -40 C, 1.71 V | 765 | 300 | 266 |
| ff | 105 C, 1.71 V | 209 | 233 | 207 |
| ff | 105 C, 1.89 V | 446 | 212 | 191 |

`bias_start` and `bias_start_temperature` are met at every point, the worst being 491 ns at ss,
-40 C and 1.71 V, 149 ns inside the limit and 29 ns after the bias's own output. The hot points
that were met before now read 24 to 43 ns later. There vctrl rests near vrep, and the last
step on ibias comes when the buffer's bottom mirror starts (`bmir` rises by about 0.2 V), which
now happens faster and 20 to 50 ns after the bias output has settled.
`floor_ns` moved by at most 13 ns.

The other rows that the pump enters, from `signoff sim signoff/traclk.toml BENCH --corner C
--samples 0 -j 1` and, for the samples, `--corner tt --samples 20 -j 1`, on the schematic:

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `charge_pump.mismatch_pct` | 1.079 | 1.079 | 1.287 | 1.286 | 1.116 | 1.116 |
| `charge_pump.unit_ua` | 1.658 | 1.658 | 1.341 | 1.341 | 2.076 | 2.076 |
| `charge_pump.vrep_error_mv` | 2.64 | 2.64 | 6.38 | 6.38 | 2.58 | 2.58 |
| `charge_pump.leak_na` | 0.0223 | 0.0223 | 0.0061 | 0.0061 | 0.0215 | 0.0215 |
| `charge_pump.pump_power_uw` | 200.1 | 203.6 | 155.4 | 158.0 | 260.8 | 265.6 |
| `pump.phase_error_ps` | 4.646 | 4.655 | 10.757 | 10.758 | 3.676 | 3.676 |
| `pump.spur_dbc` | -73.63 | -73.63 | -72.84 | -72.84 | -73.76 | -73.70 |
| `pfd.reset_min_ps` | 187.3 | 187.3 | 244.9 | 244.9 | 154.7 | 154.7 |
| `pfd.reset_max_ps` | 188.1 | 188.1 | 245.8 | 245.8 | 155.2 | 155.2 |
| `pfd.gain_ok` | 1 | 1 | 1 | 1 | 1 | 1 |

The 20 mismatch samples at tt read 4.84 to 30.05 ps before and 5.26 to 29.61 ps after. Each
sample moved by at most 1.13 ps, inside the 0.1 fC scatter of a single cycle that
`doc/notes/charge_pump-lock-bench-accuracy.md` describes.

CPU (user and system, `/usr/bin/time -v` around each command, on a machine shared with other
jobs):

| Bench | Corner | Before (s) | After (s) |
|---|---|---|---|
| `bias` (with its four `at` points) | tt | 20.1 | 18.2 |
| `bias` | ss | 20.7 | 16.2 |
| `bias` | ff | 25.7 | 21.8 |
| `charge_pump` | tt | 15.7 | 13.6 |
| `charge_pump` | ss | 13.7 | 13.2 |
| `charge_pump` | ff | 14.0 | 13.8 |
| `pump` | tt | 68.7 | 63.6 |
| `pump` | ss | 56.5 | 54.6 |
| `pump` | ff | 117.8 | 105.3 |
| `pump`, 20 samples | tt | 956.2 | 892.8 |
| `pfd` | tt | 13.1 | 12.8 |
| `pfd` | ss | 12.9 | 12.3 |
| `pfd` | ff | 13.6 | 13.0 |

The `pump` bench still takes about 1,100 s against its 400 s
(`doc/notes/charge_pump-lock-bench-time.md`).

## Other starting states
The bench starts from the operating point with the bias off, where vrep rests at 1.68 to
1.87 V and vctrl at 0.86 to 1.86 V over its points. Hand runs of the same deck at tt, ff, and
-40 C with 1.71 V at tt and ss, with vctrl and the filter set to 0, 0.45 or 1.3 V and vrep to
0 or 1.7 V, gave 321 to 507 ns, except from vrep at 0 V with vctrl at 1.3 V. That start
reads 556 ns at tt, 441 ns at ff, 466 ns at ss with -40 C and 1.71 V, and 662 ns at tt with
-40 C and 1.71 V, which would miss the row. There vrep rises by 1.3 V, and `bpbotb` falls by
about 1.4 V as vrep nears vctrl, which still couples into ibias. The pump is not expected to
start from that state, because vrep holds its charge while the bias is off and leaks towards
vdd, so it rests below vctrl only after a power-up, when vctrl is low as well.

At ss, -40 C and 1.71 V, vrep still sits 20 mV below vctrl when the preset starts, as it did
before the fix (30 mV). The up array's gate (`gup4`) follows vbp through its code switch with
a time constant of several hundred nanoseconds there (13 mV behind vbp at 1.27 us after
`bias_en`), so the up array delivers less current into vrep than the down array until its
gate settles. The preset switch then joins vrep to vctrl, and the input current is not
disturbed by this slow approach.
