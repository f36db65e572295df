bias block bench
.option klu

vsupply vdd 0 {vdd}
vload vddload 0 {vdd}

* logic outputs: bias_en at 100 ns, preset 64 reference cycles later, ring_en 192 cycles later
ven enin 0 pwl(0 0 100n 0 100.2n {vdd})
ren enin en 1k
vpresetin presetin 0 pwl(0 0 1.38u 0 1.3802u {vdd} 3.94u {vdd} 3.9402u 0)
rpreset presetin preset 1k
vringenin ringenin 0 pwl(0 0 3.94u 0 3.9402u {vdd})
rringen ringenin ringen 1k

xdut en ibias_pump ibias_ring vdd 0 bias

* pump at code 16 with its filter, idle, vmid from a divider of the ladder's impedance
vsensepump ibias_pump pumpin 0
vlow low 0 0
vhigh high 0 {vdd}
xpump low high low high high low low low low preset vmid pumpin vctrl vrep vddload 0 charge_pump
rmidtop vddload vmid 102.9k
rmidbot vmid 0 97.2k
xfilter vctrl vtune 0 loop_filter

* ring at band 8, where the search starts
vsensering ibias_ring ringin 0
xring vtune high low low low ringin ringen r0 r1 r2 r3 r4 r5 r6 r7 vddload 0 ring_vco

* 18 kohm resistor of the loop filter's size, read with 1 uA
iprobe 0 rprobe 1u
xrprobe rprobe 0 0 sky130_fd_pr__res_high_po w=1 l=54.2

.control
set num_threads=1

* Gear, because trap leaves a ringing error of a few percent on the currents read through
* the sense sources. The tighter trtol resolves the pump's start transients at a 10 ns step.
option method=gear trtol=1
tran 10n 3.944u

* final values, over the 200 ns before ring_en
let ipump = 0
let iring = 0
let floor = -1
let isupply = 1
let vprobe = -1
let ipumpoff = -1
meas tran ipump avg i(vsensepump) from=3.74u to=3.94u > /dev/null
meas tran iring avg i(vsensering) from=3.74u to=3.94u > /dev/null
meas tran isupply avg i(vsupply) from=3.74u to=3.94u > /dev/null
meas tran vprobe avg v(rprobe) from=3.74u to=3.94u > /dev/null
meas tran ipumpoff avg i(vsensepump) from=50n to=95n > /dev/null

* The floor gate's final value is that of the ring's bias input, since no dc current flows
* through the floor filter once ring_en is high.
meas tran floor avg v(ringin) from=3.74u to=3.94u > /dev/null

* start-up: both outputs within 2 % of their final values for good
* The search ends at the preset edge, whose switching kicks the pump's input for a nanosecond.
let pump_error = abs(i(vsensepump)/ipump - 1)
let ring_error = abs(i(vsensering)/iring - 1)
let pump_settled = -1
let ring_settled = -1
let pump_late = 1
let ring_late = 1
meas tran pump_settled when pump_error=0.02 cross=last from=100n to=1.38u > /dev/null
meas tran ring_settled when ring_error=0.02 cross=last from=100n to=1.38u > /dev/null
meas tran pump_late find pump_error at=1.37u > /dev/null
meas tran ring_late find ring_error at=1.37u > /dev/null
let settled = pump_settled
if ring_settled > pump_settled
  let settled = ring_settled
end
let start_ns = (settled - 100n)*1e9
if pump_settled <= 100n or ring_settled <= 100n or ipump < 1u or iring < 1u
  let start_ns = -1
end
if pump_late > 0.02 or ring_late > 0.02
  let start_ns = -1
end

* ring floor gate within 4 mV of its final value for good, before ring_en
let floor_error = abs(v(xring.floorgate) - floor)
let floor_settled = -1
let floor_late = 1
meas tran floor_settled when floor_error=4m cross=last from=100n to=3.94u > /dev/null
meas tran floor_late find floor_error at=3.93u > /dev/null
let floor_ns = (floor_settled - 100n)*1e9
if floor_settled <= 100n or floor_late > 4m or floor < 0.1
  let floor_ns = -1
end

* step of the floor gate across the ring_en edge
let floor_before = 0
let floor_after = 1
meas tran floor_before avg v(xring.floorgate) from=3.9u to=3.94u > /dev/null
meas tran floor_after avg v(xring.floorgate) from=3.942u to=3.944u > /dev/null
let floor_step_mv = (floor_after - floor_before)*1e3

let supply = v(vdd)[0]
let ibias_pump_ua = ipump*1e6
let ibias_ring_ua = iring*1e6
let bias_power_uw = -isupply*supply*1e6
let ir_product_v = ipump*vprobe/1u
let off_na = ipumpoff*1e9
let floor_offset_mv = (floor_before - floor)*1e3
let pump_ns = (pump_settled - 100n)*1e9
let ring_ns = (ring_settled - 100n)*1e9
if pump_settled <= 100n
  let pump_ns = -1
end
if ring_settled <= 100n
  let ring_ns = -1
end
echo "ibias_pump_ua = $&ibias_pump_ua"
echo "ibias_ring_ua = $&ibias_ring_ua"
echo "start_ns = $&start_ns"
echo "pump_start_ns = $&pump_ns"
echo "ring_start_ns = $&ring_ns"
echo "floor_ns = $&floor_ns"
echo "floor_gate_v = $&floor"
echo "floor_offset_mv = $&floor_offset_mv"
echo "floor_step_mv = $&floor_step_mv"
echo "bias_power_uw = $&bias_power_uw"
echo "ir_product_v = $&ir_product_v"
echo "off_current_na = $&off_na"
.endc
.end
