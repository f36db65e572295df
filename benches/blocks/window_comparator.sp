window comparator block bench
.option klu

* Set reltol here because the latches decide on input differences of about 1 mV, which the
* default of 1e-3 does not resolve. A run at 1e-5 gives the same thresholds.
.option reltol=1e-4

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ramp rates
.param scale = {vdd / 1.8}
.param slow = {1m / 20n}
.param fast = {20m / 20n}
.param span = 15m

* supplies, the comparator on its own
vdd vdd 0 {vdd}
vaux vddaux 0 {vdd}

* reference clock as the receiver delivers it
vclk clksrc 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
xclkdrive clksrc 0 0 vddaux vddaux clkbuf sky130_fd_sc_hd__inv_1
xclkout clkbuf 0 0 vddaux vddaux clk sky130_fd_sc_hd__inv_1
cwire_clk clk 0 20f

* replica node ramps from 0.4 to 1.4 V, 1 mV a reference cycle within 15 mV of each tap
.param nlo = {0.795 * scale}
.param nhi = {0.955 * scale}
.param nt1 = {200n + (nlo - span - 0.4) / fast}
.param nt2 = {nt1 + 2 * span / slow}
.param nt3 = {nt2 + (nhi - nlo - 2 * span) / fast}
.param nt4 = {nt3 + 2 * span / slow}
.param nt5 = {nt4 + (1.4 - nhi - span) / fast}
vnarrow narrow_ramp 0 pwl(0 0.4 200n 0.4 {nt1} {nlo - span} {nt2} {nlo + span} {nt3} {nhi - span} {nt4} {nhi + span} {nt5} 1.4)

.param dlo = {0.55 * scale}
.param dhi = {1.20 * scale}
.param dt1 = {200n + (dlo - span - 0.4) / fast}
.param dt2 = {dt1 + 2 * span / slow}
.param dt3 = {dt2 + (dhi - dlo - 2 * span) / fast}
.param dt4 = {dt3 + 2 * span / slow}
.param dt5 = {dt4 + (1.4 - dhi - span) / fast}
vdrift drift_ramp 0 pwl(0 0.4 200n 0.4 {dt1} {dlo - span} {dt2} {dlo + span} {dt3} {dhi - span} {dt4} {dhi + span} {dt5} 1.4)

* source resistance of the pump's replica buffer, the unused ramp is left open
rnarrow narrow_ramp vrep 1k
rdrift drift_ramp vrep 1e12
cwire_vrep vrep 0 100f

* search mode first
vmode mode 0 {vdd}

xdut vrep clk mode lo hi vmid vdd 0 window_comparator

* logic inputs and the pump's preset switch
xloadlo lo 0 0 vddaux vddaux lo_load sky130_fd_sc_hd__inv_1
xloadhi hi 0 0 vddaux vddaux hi_load sky130_fd_sc_hd__inv_1
cwire_lo lo 0 10f
cwire_hi hi 0 10f
xpreset vmid 0 preset_gate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cpreset_gate preset_gate 0 5f
cwire_vmid vmid 0 20f

.control
set num_threads=1

* search mode, narrow taps
tran 50p 2.4u 0 1n
let supply = v(vdd)[0]
let half = 0.5 * supply
let narrow_lo_t = -1
let narrow_hi_t = -1
let narrow_lo_v = -1
let narrow_hi_v = -1
let vmid_avg = -1
let narrow_current = 1
meas tran narrow_lo_t when v(lo)=half fall=1 from=250n > /dev/null
meas tran narrow_hi_t when v(hi)=half rise=1 from=250n > /dev/null
meas tran narrow_lo_v find v(narrow_ramp) at=narrow_lo_t > /dev/null
meas tran narrow_hi_v find v(narrow_ramp) at=narrow_hi_t > /dev/null
meas tran vmid_avg avg v(vmid) from=250n > /dev/null
meas tran narrow_current avg i(vdd) from=250n > /dev/null

* readings away from the taps
let stray = 0
let valid = 1
if narrow_lo_t <= 2.5e-7 or narrow_hi_t <= 2.5e-7 or narrow_lo_v <= 0 or narrow_hi_v <= 0
  let valid = 0
  let narrow_lo_t = 1u
  let narrow_hi_t = 1u
end
let lo_before = narrow_lo_t - 1e-9
let lo_after = narrow_lo_t + 1e-9
let hi_before = narrow_hi_t - 1e-9
let hi_after = narrow_hi_t + 1e-9
let narrow_lo_high = -1
let narrow_lo_low = 1e3
let narrow_hi_low = 1e3
let narrow_hi_high = -1
meas tran narrow_lo_high min v(lo) from=250n to=$&lo_before > /dev/null
meas tran narrow_lo_low max v(lo) from=$&lo_after to=2.4u > /dev/null
meas tran narrow_hi_low max v(hi) from=250n to=$&hi_before > /dev/null
meas tran narrow_hi_high min v(hi) from=$&hi_after to=2.4u > /dev/null
if narrow_lo_high lt half
  let stray = stray + 1
end
if narrow_lo_low gt half
  let stray = stray + 1
end
if narrow_hi_low gt half
  let stray = stray + 1
end
if narrow_hi_high lt half
  let stray = stray + 1
end
set valid = "$&valid"
set stray = "$&stray"
set narrow_lo = "$&narrow_lo_v"
set narrow_hi = "$&narrow_hi_v"
set vmid = "$&vmid_avg"
set narrow_current = "$&narrow_current"

* track mode, drift taps
alter vmode dc=0
alter rnarrow 1e12
alter rdrift 1k
tran 50p 2.4u 0 1n
let supply = v(vdd)[0]
let half = 0.5 * supply
let valid = $valid
let stray = $stray
let drift_lo_t = -1
let drift_hi_t = -1
let drift_lo_v = -1
let drift_hi_v = -1
let drift_current = 1
meas tran drift_lo_t when v(lo)=half fall=1 from=250n > /dev/null
meas tran drift_hi_t when v(hi)=half rise=1 from=250n > /dev/null
meas tran drift_lo_v find v(drift_ramp) at=drift_lo_t > /dev/null
meas tran drift_hi_v find v(drift_ramp) at=drift_hi_t > /dev/null
meas tran drift_current avg i(vdd) from=250n > /dev/null

* readings away from the taps
if drift_lo_t <= 2.5e-7 or drift_hi_t <= 2.5e-7 or drift_lo_v <= 0 or drift_hi_v <= 0
  let valid = 0
  let drift_lo_t = 1u
  let drift_hi_t = 1u
end
let lo_before = drift_lo_t - 1e-9
let lo_after = drift_lo_t + 1e-9
let hi_before = drift_hi_t - 1e-9
let hi_after = drift_hi_t + 1e-9
let drift_lo_high = -1
let drift_lo_low = 1e3
let drift_hi_low = 1e3
let drift_hi_high = -1
meas tran drift_lo_high min v(lo) from=250n to=$&lo_before > /dev/null
meas tran drift_lo_low max v(lo) from=$&lo_after to=2.4u > /dev/null
meas tran drift_hi_low max v(hi) from=250n to=$&hi_before > /dev/null
meas tran drift_hi_high min v(hi) from=$&hi_after to=2.4u > /dev/null
if drift_lo_high lt half
  let stray = stray + 1
end
if drift_lo_low gt half
  let stray = stray + 1
end
if drift_hi_low gt half
  let stray = stray + 1
end
if drift_hi_high lt half
  let stray = stray + 1
end

* the output flips on the first sample past the tap, half a step late on average
let late = 0.5m
let narrow_lo = $narrow_lo - late
let narrow_hi = $narrow_hi - late
let drift_lo = drift_lo_v - late
let drift_hi = drift_hi_v - late

let scale = supply / 1.8
let errors = vector(4)
let errors[0] = abs(narrow_lo - 0.795 * scale)
let errors[1] = abs(narrow_hi - 0.955 * scale)
let errors[2] = abs(drift_lo - 0.55 * scale)
let errors[3] = abs(drift_hi - 1.20 * scale)
let worst = 1000 * vecmax(errors)

* a missing edge, or a wrong reading anywhere on the ramp away from the taps, fails the row
if valid eq 0 or stray gt 0
  let worst = 999
end

* supply power, the worse of the two modes
let current_max = max(-$narrow_current, -drift_current)
let power = 1e6 * supply * current_max
if $narrow_current >= 0 or drift_current >= 0
  let power = -1
end

echo "narrow_lo_v = $&narrow_lo"
echo "narrow_hi_v = $&narrow_hi"
echo "drift_lo_v = $&drift_lo"
echo "drift_hi_v = $&drift_hi"
echo "vmid_v = $vmid"
echo "stray_readings = $&stray"
echo "threshold_error_mv = $&worst"
echo "comparator_power_uw = $&power"
.endc
.end
