* loop model in the phase domain of the divided output, around the ring_divider module
* logic inputs are read at vdd/2, vdd is the global parameter of the deck

* tri-state pfd of two flip-flops, reset through an and gate as slow as the transistor pfd's reset path
.subckt model_pfd ref fb up dn vdd vss reset_delay=190p
abridge [ref fb] [refd fbd] sense
aup one refd null reset upd null flop
adn one fbd null reset dnd null flop
areset [upd dnd] reset gate
aone one tiehigh
aout [upd dnd] [up dn] drive
.model sense adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1e-12 fall_delay = 1e-12)
.model flop d_dff(clk_delay = 10e-12 set_delay = 1e-12 reset_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12)
.model gate d_and(rise_delay = {reset_delay} fall_delay = 1e-12)
.model tiehigh d_pullup
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 10e-12 t_fall = 10e-12)
.ends model_pfd

* pump of code x unit current, rolling off just outside the control range, with the preset switch
.subckt model_pump up dn code4 code3 code2 code1 code0 preset bias_en vctrl vrep vdd vss
+ unit_up = 1.67u unit_down = 1.67u vlow = 0.45 vhigh = 1.30 vmid = 0.875 rpreset = 10k
.param edge = {0.01 * vdd}
.func level(x) {1 / (1 + exp((vdd / 2 - x) / edge))}
* the code lines sit at the rails and change only with a register write, so a linear sum stands
* for the thresholds, and costs no exponential at every iteration
bcode code vss v = (16 * v(code4) + 8 * v(code3) + 4 * v(code2) + 2 * v(code1) + v(code0)) / vdd
* the roll-off is centred 40 mV outside the range, so a loop that needs more leaves the range
bup vss vctrl i = v(code) * level(v(bias_en)) * unit_up * level(v(up)) / (1 + exp((v(vctrl) - vhigh - 0.04) / 0.008))
bdown vctrl vss i = v(code) * level(v(bias_en)) * unit_down * level(v(dn)) / (1 + exp((vlow - 0.04 - v(vctrl)) / 0.008))
* a 10 kohm preset with R1 and C1 settles in about 2 us, as the transistor preset does
bpreset vss vctrl i = level(v(preset)) * (vmid - v(vctrl)) / rpreset
brep vrep vss v = level(v(preset)) * vmid + (1 - level(v(preset))) * v(vctrl)
.ends model_pump

* third-order filter with the fitted values, parasitics included
.subckt model_filter vctrl vtune vss r1 = 18k c1 = 20p c2 = 0.3p r3 = 10k c3 = 0.2p
r1 vctrl zero {r1}
c1 zero vss {c1}
c2 vctrl vss {c2}
r3 vctrl vtune {r3}
c3 vtune vss {c3}
.ends model_filter

* window comparators clocked by ref: narrow taps in mode 1, drift taps in mode 0
.subckt model_comparator vrep clk mode lo hi vdd vss
.param scale = {vdd / 1.8}
.func level(x) {1 / (1 + exp((vdd / 2 - x) / (0.01 * vdd)))}
blow below vss v = vdd / (1 + exp((v(vrep) - scale * (0.55 + 0.245 * level(v(mode)))) / 1e-3))
bhigh above vss v = vdd / (1 + exp((scale * (1.20 - 0.245 * level(v(mode))) - v(vrep)) / 1e-3))
abridge [clk below above] [clkd belowd aboved] sense
alow belowd clkd null null lod null flop
ahigh aboved clkd null null hid null flop
aout [lod hid] [lo hi] drive
.model sense adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1e-12 fall_delay = 1e-12)
.model flop d_dff(clk_delay = 100e-12 set_delay = 1e-12 reset_delay = 1e-12 rise_delay = 1e-12 fall_delay = 1e-12)
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 50e-12 t_fall = 50e-12)
.ends model_comparator

* the loop, with the ports of traclk's control and the ring's temperature and detune inputs;
* the oscillator's .model card, ring_divider_fit, comes from the fit
.subckt model_loop ref bias_en ring_en preset mode band3 band2 band1 band0 code4 code3 code2 code1 code0
+ ratio4 ratio3 ratio2 ratio1 ratio0 temp detune fb lo hi vctrl vtune vdd vss
+ unit_up = 1.67u unit_down = 1.67u r1 = 18k c1 = 20p c2 = 0.3p r3 = 10k c3 = 0.2p reset_delay = 190p
.param scale = {vdd / 1.8}
xpfd ref fb up dn vdd vss model_pfd reset_delay = {reset_delay}
xpump up dn code4 code3 code2 code1 code0 preset bias_en vctrl vrep vdd vss model_pump
+ unit_up = {unit_up} unit_down = {unit_down} vlow = {0.45 * scale} vhigh = {1.30 * scale} vmid = {0.875 * scale}
xfilter vctrl vtune vss model_filter r1 = {r1} c1 = {c1} c2 = {c2} r3 = {r3} c3 = {c3}
xcomparator vrep ref mode lo hi vdd vss model_comparator
* the oscillator reads enable at vdd/2, where the product crosses as the last of the two lines does
benable enable vss v = v(ring_en) * v(bias_en) / vdd
nring vtune band3 band2 band1 band0 ratio4 ratio3 ratio2 ratio1 ratio0 enable temp detune fb ring_divider_fit
.ends model_loop
