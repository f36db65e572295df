control_logic wrapper with a behavioural reference and a fake feedback clock

.param vdd = 1.8
.include control_logic.spice

vsupply vdd 0 {vdd}

* 50 MHz reference, and a feedback clock 1 ns late that runs only while ring_en is high
vref ref_source 0 pulse(0 {vdd} 10n 200p 200p 9.8n 20n)
rref ref_source ref 50
vclock fb_clock 0 pulse(0 {vdd} 11n 200p 200p 9.8n 20n)
bfb fb_source 0 v = v(fb_clock) * u(v(ring_en) - {vdd / 2})
rfb fb_source fb 50

* comparators read inside the narrow window
vlo lo 0 0
vhi hi 0 0

* reset, then CTRL.enable written at 1 us
vreset reset_n 0 pwl(0 0 200n 0 201n {vdd})
vwrite reg_write 0 pwl(0 0 1u 0 1.001u {vdd} 1.2u {vdd} 1.201u 0)
va2 reg_address2 0 0
va1 reg_address1 0 0
va0 reg_address0 0 0
vd7 reg_write_data7 0 0
vd6 reg_write_data6 0 0
vd5 reg_write_data5 0 0
vd4 reg_write_data4 0 0
vd3 reg_write_data3 0 0
vd2 reg_write_data2 0 0
vd1 reg_write_data1 0 0
vd0 reg_write_data0 0 {vdd}

xlogic ref fb lo hi reset_n reg_write reg_address2 reg_address1 reg_address0
+ reg_write_data7 reg_write_data6 reg_write_data5 reg_write_data4
+ reg_write_data3 reg_write_data2 reg_write_data1 reg_write_data0
+ bias_en ring_en preset mode band3 band2 band1 band0 code4 code3 code2 code1 code0
+ ratio4 ratio3 ratio2 ratio1 ratio0 locked cal_fail ref_lost drift_lo drift_hi
+ reg_read_data7 reg_read_data6 reg_read_data5 reg_read_data4
+ reg_read_data3 reg_read_data2 reg_read_data1 reg_read_data0 vdd 0 control_logic

.control
set num_threads=1
tran 0.5n 30u
meas tran bias_on_us when v(bias_en) = 0.9 rise = 1
meas tran ring_on_us when v(ring_en) = 0.9 rise = 1
meas tran locked_us when v(locked) = 0.9 rise = 1
let code_value = (v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)) / 1.8
let ratio_value = (v(ratio4) * 16 + v(ratio3) * 8 + v(ratio2) * 4 + v(ratio1) * 2 + v(ratio0)) / 1.8
let band_value = (v(band3) * 8 + v(band2) * 4 + v(band1) * 2 + v(band0)) / 1.8
let ctrl_value = (v(reg_read_data7) * 128 + v(reg_read_data6) * 64 + v(reg_read_data5) * 32
+ + v(reg_read_data4) * 16 + v(reg_read_data3) * 8 + v(reg_read_data2) * 4
+ + v(reg_read_data1) * 2 + v(reg_read_data0)) / 1.8
meas tran code_end find code_value at = 29.9u
meas tran ratio_end find ratio_value at = 29.9u
meas tran band_end find band_value at = 29.9u
meas tran ctrl_end find ctrl_value at = 29.9u
meas tran mode_end find v(mode) at = 29.9u
meas tran cal_fail_end find v(cal_fail) at = 29.9u
meas tran ref_lost_end find v(ref_lost) at = 29.9u
meas tran locked_end find v(locked) at = 29.9u
let bias_on = bias_on_us * 1e6
let ring_on = ring_on_us * 1e6
let lock_at = locked_us * 1e6
print bias_on ring_on lock_at code_end ratio_end band_end ctrl_end mode_end cal_fail_end ref_lost_end locked_end
.endc
.end
