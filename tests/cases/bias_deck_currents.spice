* bias output currents after en rises at 100 ns: the pump output overshoots to 10.3 uA and
* settles to 10 uA 50 ns later, the ring output rises to 19 uA and settles to 20 uA 50 ns later
.param vdd=1.8 pump_settle=450n ring_settle=550n full=1
vsupply vdd 0 {vdd}
rsupply vdd 0 36k
ipumpsource 0 pump pwl(0 0 100n 0 {pump_settle} {10.3u*full} {pump_settle+50n} {10u*full})
vsensepump pump 0 0
iringsource 0 ring pwl(0 0 100n 0 {ring_settle} {19u*full} {ring_settle+50n} {20u*full})
vsensering ring 0 0
iprobe 0 rprobe 1u
rprobe rprobe 0 18k
