* behavioural stand-ins with the ports of the transistor cells

.subckt receiver_model inp inn out vdd vss
bout out vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(50 * v(inp, inn)))
.ends receiver_model

* tri-state PFD of two reset flip-flops, 150 ps reset path
.subckt pfd_model ref fb up upb dn dnb vdd vss
aref [ref fb] [refd fbd] sense
a1 one refd null rst upd null flop
a2 one fbd null rst dnd null flop
aand [upd dnd] rst gate
aone one tiehigh
aout [upd dnd] [up dn] drive
bupb upb vss v = v(vdd, vss) - v(up, vss)
bdnb dnb vss v = v(vdd, vss) - v(dn, vss)
.model sense adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1e-12 fall_delay = 1e-12)
.model flop d_dff(clk_delay = 20e-12 reset_delay = 20e-12 rise_delay = 10e-12 fall_delay = 10e-12)
.model gate d_and(rise_delay = 150e-12 fall_delay = 10e-12)
.model tiehigh d_pullup
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 20e-12 t_fall = 20e-12)
.ends pfd_model

* pump of current icp into vctrl, replica follows vctrl
.subckt charge_pump_model up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias vctrl vrep vdd vss icp = 26.7u
bpump vss vctrl i = icp * (v(up, vss) - v(dn, vss)) / v(vdd, vss)
erep vrep vss vctrl vss 1
rbias ibias vss 50k
.ends charge_pump_model

* ring of frequency fcenter * (1 + kfrac * (vtune - vcenter)), phases by a phase integrator
.subckt ring_vco_model vtune band3 band2 band1 band0 ibias en r0 r1 r2 r3 r4 r5 r6 r7 vdd vss
+ fcenter = 800e6 kfrac = 0.47 vcenter = 0.875
bphase vss phase i = v(en, vss) / v(vdd, vss) * fcenter * (1 + kfrac * (v(vtune, vss) - vcenter))
cphase phase vss 1
rphase phase vss 1e12
b0 r0 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * sin(6.283185307 * (v(phase) - 0.0))))
b1 r1 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * sin(6.283185307 * (v(phase) - 0.125))))
b2 r2 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * sin(6.283185307 * (v(phase) - 0.25))))
b3 r3 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * sin(6.283185307 * (v(phase) - 0.375))))
b4 r4 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * sin(6.283185307 * (v(phase) - 0.5))))
b5 r5 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * sin(6.283185307 * (v(phase) - 0.625))))
b6 r6 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * sin(6.283185307 * (v(phase) - 0.75))))
b7 r7 vss v = v(vdd, vss) * (0.5 + 0.5 * tanh(20 * sin(6.283185307 * (v(phase) - 0.875))))
rbias ibias vss 50k
.ends ring_vco_model

.subckt phase_buffers_model r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss
e0 ck0 vss r0 vss 1
e1 ck1 vss r1 vss 1
e2 ck2 vss r2 vss 1
e3 ck3 vss r3 vss 1
e4 ck4 vss r4 vss 1
e5 ck5 vss r5 vss 1
e6 ck6 vss r6 vss 1
e7 ck7 vss r7 vss 1
.ends phase_buffers_model

* counter on the rising clock edge, ratio as a parameter
.subckt divider_model clk ratio4 ratio3 ratio2 ratio1 ratio0 fb vdd vss ratio = 16
aclk [clk] [clkd] sense
acount clkd fbd count
aout [fbd] [fb] drive
.model sense adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1e-12 fall_delay = 1e-12)
.model count d_fdiv(div_factor = {ratio} high_cycles = {ratio / 2} i_count = {ratio / 2} rise_delay = 10e-12 fall_delay = 10e-12)
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 20e-12 t_fall = 20e-12)
.ends divider_model

* ideal bias currents
.subckt bias_model en ibias_pump ibias_ring vdd vss
ipump vdd ibias_pump 10u
iring vdd ibias_ring 20u
.ends bias_model

* ladder mid tap only, comparators never fire
.subckt window_comparator_model vrep clk mode lo hi vmid vdd vss
rtop vdd vmid 51.4k
rbottom vmid vss 48.6k
rlo lo vss 1meg
rhi hi vss 1meg
.ends window_comparator_model

* oscillator and divider as one phase integrator in divided cycles, for the settling run.
* The ring's frequency is piecewise linear in vtune through eleven points of its measured
* curve. The feedback edge is piecewise linear through its crossings of 10, 30, 70 and 90 %
* of the supply, given in seconds from the 50 % crossing, so the pfd sees the divider's own
* edge.
.subckt oscillator_divider_model vtune en fb vdd vss ratio = 16
+ tune0 = 0 tune1 = 0.45 tune2 = 0.65 tune3 = 0.825 tune4 = 0.875 tune5 = 0.925 tune6 = 1.1 tune7 = 1.3 tune8 = 2
+ tune9 = 3 tune10 = 4
+ freq0 = 400e6 freq1 = 640e6 freq2 = 730e6 freq3 = 780e6 freq4 = 800e6 freq5 = 820e6 freq6 = 880e6 freq7 = 960e6
+ freq8 = 1.28e9 freq9 = 1.68e9 freq10 = 2.08e9 rise10 = -30p rise30 = -10p rise70 = 10p rise90 = 30p
* the edge's crossings in feedback cycles at the 50 MHz of lock
.param rate = 50e6
.param rise0 = {1.5 * rise10 - 0.5 * rise30}
.param rise100 = {1.5 * rise90 - 0.5 * rise70}
.param a0 = {0.45 + rise0 * rate}
.param a10 = {0.45 + rise10 * rate}
.param a30 = {0.45 + rise30 * rate}
.param a70 = {0.45 + rise70 * rate}
.param a90 = {0.45 + rise90 * rate}
.param a100 = {0.45 + rise100 * rate}
.param b100 = {0.95 - rise100 * rate}
.param b90 = {0.95 - rise90 * rate}
.param b70 = {0.95 - rise70 * rate}
.param b30 = {0.95 - rise30 * rate}
.param b10 = {0.95 - rise10 * rate}
.param b0 = {0.95 - rise0 * rate}
bphase vss phase i = v(en, vss) / v(vdd, vss) / ratio * pwl(v(vtune, vss), {tune0}, {freq0}, {tune1}, {freq1},
+ {tune2}, {freq2}, {tune3}, {freq3}, {tune4}, {freq4}, {tune5}, {freq5}, {tune6}, {freq6}, {tune7}, {freq7},
+ {tune8}, {freq8}, {tune9}, {freq9}, {tune10}, {freq10})
cphase phase vss 1
bfb fb vss v = v(vdd, vss) * pwl(v(phase) - floor(v(phase)), 0, 0, {a0}, 0, {a10}, 0.1, {a30}, 0.3, 0.45, 0.5,
+ {a70}, 0.7, {a90}, 0.9, {a100}, 1, {b100}, 1, {b90}, 0.9, {b70}, 0.7, 0.95, 0.5, {b30}, 0.3, {b10}, 0.1, {b0}, 0, 1, 0)
rphase phase vss 1e12
cvtune vtune vss 50f
.ends oscillator_divider_model
