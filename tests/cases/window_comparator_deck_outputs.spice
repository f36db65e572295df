* lo and hi of an ideal comparator pair on vrep, with each of the four taps moved by its own
* offset and an optional wrong reading of lo at 400 ns
.param vdd=1.8 scale={vdd/1.8} narrow_lo=0 narrow_hi=0 drift_lo=0 drift_hi=0 glitch=0
vdd vdd 0 {vdd}
rload vdd 0 20k
vnarrow narrow_ramp 0 pwl(0 0.4 200n 0.4 2.4u 1.4)
vdrift drift_ramp 0 pwl(0 0.4 200n 0.4 2.4u 1.4)
rnarrow narrow_ramp vrep 1k
rdrift drift_ramp vrep 1e12
vmode mode 0 {vdd}
vmidsource vmid 0 {0.875*scale}
vglitch wrong 0 pulse(0 1 400n 1n 1n 5n 10u)
blo lo 0 v = {vdd} * (v(vrep) < v(mode)/{vdd}*({0.795*scale+narrow_lo}) + (1 - v(mode)/{vdd})*({0.55*scale+drift_lo}) ? 1 : 0)
+ * (1 - ({glitch})*v(wrong))
bhi hi 0 v = {vdd} * (v(vrep) > v(mode)/{vdd}*({0.955*scale+narrow_hi}) + (1 - v(mode)/{vdd})*({1.2*scale+drift_hi}) ? 1 : 0)
