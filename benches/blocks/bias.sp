bias block bench

vsupply vdd 0 {vdd}
ven enin 0 pulse(0 {vdd} 100n 200p 200p 10u 20u)
ren enin en 1k

xdut en ibias_pump ibias_ring vdd 0 bias

* consumer diodes, pump input and ring input
vsensepump ibias_pump pumpdiode 0
xpumpdiode0 pumpdiode pumpdiode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpdiode1 pumpdiode pumpdiode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpdiode2 pumpdiode pumpdiode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpdiode3 pumpdiode pumpdiode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpdiode4 pumpdiode pumpdiode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpumpdiode5 pumpdiode pumpdiode 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vsensering ibias_ring ringdiode 0
xringdiode ringdiode ringdiode 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 18 kohm resistor of the loop filter's size, read with 1 uA
iprobe 0 rprobe 1u
xrprobe rprobe 0 0 sky130_fd_pr__res_high_po w=1 l=54.2

.control
set num_threads=1
tran 1n 3u

* final values
let ipump = 0
let iring = 0
let isupply = 1
let vprobe = -1
let ipumpoff = -1
meas tran ipump avg i(vsensepump) from=2.5u to=3u > /dev/null
meas tran iring avg i(vsensering) from=2.5u to=3u > /dev/null
meas tran isupply avg i(vsupply) from=2.5u to=3u > /dev/null
meas tran vprobe avg v(rprobe) from=2.5u to=3u > /dev/null
meas tran ipumpoff avg i(vsensepump) from=50n to=95n > /dev/null

* start-up: both outputs within 2 % of their final values for good
let pump_error = abs(i(vsensepump)/ipump - 1)
let ring_error = abs(i(vsensering)/iring - 1)
let pump_settled = -1
let ring_settled = -1
meas tran pump_settled when pump_error=0.02 cross=last > /dev/null
meas tran ring_settled when ring_error=0.02 cross=last > /dev/null
let settled = pump_settled
if ring_settled > pump_settled
  let settled = ring_settled
end
let start_ns = (settled - 100n)*1e9
if pump_settled <= 100n or ring_settled <= 100n or ipump < 1u or iring < 1u
  let start_ns = -1
end

let supply = v(vdd)[0]
let ibias_pump_ua = ipump*1e6
let ibias_ring_ua = iring*1e6
let bias_power_uw = -isupply*supply*1e6
let ir_product_v = ipump*vprobe/1u
let off_na = ipumpoff*1e9
echo "ibias_pump_ua = $&ibias_pump_ua"
echo "ibias_ring_ua = $&ibias_ring_ua"
echo "start_ns = $&start_ns"
echo "bias_power_uw = $&bias_power_uw"
echo "ir_product_v = $&ir_product_v"
echo "off_current_na = $&off_na"
.endc
.end
