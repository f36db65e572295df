# charge_pump: single-device steering switches vary with vctrl

## Case
With buffered switch gates, the `pump` bench still read +7.2, +14.9 and +9.4 ps at tt and +5.3, +16.0 and +12.7 ps at ff for vctrl of 0.55, 0.875 and 1.20 V (scaled).

## Cause
A pfet steering pair whose sources sit near vctrl is weak at the low end of the range, and the nfet pair at the high end. At tt and mid range the up pair's node psrc sat 190 mV above vctrl. Over a 180 ps pulse psrc and nsrc do not settle, and what each holds at the end of the pulse goes to vrep instead of vctrl, by an amount that follows the switch strength and so vctrl.

## Fix
Both pairs are transmission gates on the same four buffered signals, so the up and down pairs are the same circuit near the same voltage, and one half of each gate conducts well at either end of the range. Half-size dummies on the complementary gates sit on vctrl and vrep and keep the four driver loads equal. The cascode drains on psrc and nsrc lie on the inner stripes of their fingers, which halves their drain area, and each gate pair shares its source diffusion. Steps tried in the `pump` bench, each cell giving the static phase error at 0.55, 0.875 and 1.20 V (scaled):

| Switches | tt (ps) | ff (ps) |
|---|---|---|
| single pfet (4 um) and nfet (2 um) pairs, buffered gates | +7.2, +14.9, +9.4 | +5.3, +16.0, +12.7 |
| gates of p 4 and n 2 um, folded-cascode buffer (charge_pump-replica-offset.md) | +2.3, +10.3, -11.9 | -10.8, -0.8, -14.4 |
| gates of p 16 and n 8 um, no dummies | +67.1, +34.2, -48.0 | +22.1, +14.9, -36.0 |
| gates of p 4 and n 2 um, dummies | -8.1, +7.7, -4.7 | -12.2, -1.2, -8.3 |
| gates of p 8 and n 4 um, dummies, drivers doubled | -0.6, +1.6, -0.1 | -14.4, -9.8, -3.9 |
| the same, with cross-coupled gate pairs and 4/2 um nmos units (charge_pump-mismatch.md) | +4.7, +4.8, +3.0 | +0.2, -3.6, -1.1 |

The last row is the design, and reads +11.0, +5.8 and +8.9 ps at ss (`signoff sim signoff/traclk.toml pump --corner ss`, schematic). Wider gates without dummies put their channel charge on vctrl and were far worse. A smaller pmos cascode (32/1 in place of 64/2, with its reference) was tried on the fifth row and moved ss to +3.2, +1.5 and +12.1 ps and ff to -16.0, -10.6 and -3.0 ps, so it was not kept.
