* control logic by d_cosim in Icarus
* control_logic.vvp must be in the run folder, compiled there from rtl/ with top traclk_logic_cosim

.subckt control_logic ref fb lo hi reset_n reg_write reg_address2 reg_address1 reg_address0
+ reg_write_data7 reg_write_data6 reg_write_data5 reg_write_data4
+ reg_write_data3 reg_write_data2 reg_write_data1 reg_write_data0
+ bias_en ring_en preset mode band3 band2 band1 band0 code4 code3 code2 code1 code0
+ ratio4 ratio3 ratio2 ratio1 ratio0 locked cal_fail ref_lost drift_lo drift_hi
+ reg_read_data7 reg_read_data6 reg_read_data5 reg_read_data4
+ reg_read_data3 reg_read_data2 reg_read_data1 reg_read_data0 vdd vss

* inputs, most significant bit of the vector first
ain [%vd(ref vss) %vd(fb vss) %vd(lo vss) %vd(hi vss) %vd(reset_n vss) %vd(reg_write vss)
+ %vd(reg_address2 vss) %vd(reg_address1 vss) %vd(reg_address0 vss)
+ %vd(reg_write_data7 vss) %vd(reg_write_data6 vss) %vd(reg_write_data5 vss) %vd(reg_write_data4 vss)
+ %vd(reg_write_data3 vss) %vd(reg_write_data2 vss) %vd(reg_write_data1 vss) %vd(reg_write_data0 vss)]
+ [d_ref d_fb d_lo d_hi d_reset_n d_reg_write d_reg_address2 d_reg_address1 d_reg_address0
+ d_reg_write_data7 d_reg_write_data6 d_reg_write_data5 d_reg_write_data4
+ d_reg_write_data3 d_reg_write_data2 d_reg_write_data1 d_reg_write_data0] sense

alogic [d_ref d_fb d_lo d_hi d_reset_n d_reg_write d_reg_address2 d_reg_address1 d_reg_address0
+ d_reg_write_data7 d_reg_write_data6 d_reg_write_data5 d_reg_write_data4
+ d_reg_write_data3 d_reg_write_data2 d_reg_write_data1 d_reg_write_data0]
+ [d_bias_en d_ring_en d_preset d_mode d_band3 d_band2 d_band1 d_band0
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+ d_locked d_cal_fail d_ref_lost d_drift_lo d_drift_hi
+ d_reg_read_data7 d_reg_read_data6 d_reg_read_data5 d_reg_read_data4
+ d_reg_read_data3 d_reg_read_data2 d_reg_read_data1 d_reg_read_data0] rtl

* outputs
aout [d_bias_en d_ring_en d_preset d_mode d_band3 d_band2 d_band1 d_band0
+ d_code4 d_code3 d_code2 d_code1 d_code0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0
+ d_locked d_cal_fail d_ref_lost d_drift_lo d_drift_hi
+ d_reg_read_data7 d_reg_read_data6 d_reg_read_data5 d_reg_read_data4
+ d_reg_read_data3 d_reg_read_data2 d_reg_read_data1 d_reg_read_data0]
+ [bias_en ring_en preset mode band3 band2 band1 band0 code4 code3 code2 code1 code0
+ ratio4 ratio3 ratio2 ratio1 ratio0 locked cal_fail ref_lost drift_lo drift_hi
+ reg_read_data7 reg_read_data6 reg_read_data5 reg_read_data4
+ reg_read_data3 reg_read_data2 reg_read_data1 reg_read_data0] drive

.model sense adc_bridge(in_low = {vdd / 2} in_high = {vdd / 2} rise_delay = 1e-12 fall_delay = 1e-12)
.model rtl d_cosim(simulation = "ivlng" sim_args = ["control_logic.vvp"] delay = 300e-12)
.model drive dac_bridge(out_low = 0 out_high = {vdd} t_rise = 100e-12 t_fall = 100e-12)
.ends control_logic
