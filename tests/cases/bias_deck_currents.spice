* bias output currents after en rises at 100 ns: the pump output overshoots to 10.3 uA and
* settles to 10 uA 50 ns later, the ring output rises to 19 uA and settles to 20 uA 50 ns later
* kick adds 3 % to the pump current from kick_start to kick_end
* the ring's bias line reaches 1.17 V at 300 ns; the floor gate climbs to 10 mV below it by
* floor_settle and to offset above it 100 ns later, and steps by jump at jump_time
.param vdd=1.8 pump_settle=450n ring_settle=550n full=1
.param kick=0 kick_start=2u kick_end=2.05u
.param floor_settle=1u offset=0 jump=0 jump_time=3u
vsupply vdd 0 {vdd}
rsupply vdd 0 36k
ipumpsource 0 pump pwl(0 0 100n 0 {pump_settle} {10.3u*full} {pump_settle+50n} {10u*full})
ipumpkick 0 pump pwl(0 0 {kick_start} 0 {kick_start+1n} {0.3u*kick} {kick_end} {0.3u*kick} {kick_end+1n} 0)
vsensepump pump 0 0
iringsource 0 ring pwl(0 0 100n 0 {ring_settle} {19u*full} {ring_settle+50n} {20u*full})
vsensering ring 0 0
vringline ringin 0 pwl(0 0 100n 0 300n 1.17)
.subckt floor_stand_in vss
vfloor floorgate vss pwl(0 0 100n 0 {floor_settle} 1.16 {floor_settle+100n} {1.17+offset}
+ {jump_time} {1.17+offset} {jump_time+1n} {1.17+offset+jump})
.ends
xring 0 floor_stand_in
iprobe 0 rprobe 1u
rprobe rprobe 0 18k
