receiver block bench
.option klu

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.subckt rx_tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* board source, 400 mV peak differential at 0.9 V
* the common mode steps to 1.0 V at 55 ns and to 0.8 V at 75 ns, each 5 ns before a rising crossing
vcm cm0 0 0.9
vstep cm cm0 pwl(0 0 55n 0 55.1n 0.1 75n 0.1 75.1n -0.1)
vsrcp srcp cm sin(0 0.2 50meg)
vsrcn srcn cm sin(0 -0.2 50meg)
rsrcp srcp inp 50
rsrcn srcn inn 50

* pad and wire
cpadp inp 0 1p
cpadn inn 0 1p

* supplies, the receiver on its own
vdd vdd 0 {vdd}
vload vddload 0 {vdd}

xdut inp inn out vdd 0 receiver

* loads: pfd reference input, comparator clock, logic clock root and the route
cwire_out out 0 50f
xpfd out fb up upb dn dnb vddload 0 pfd
vfb fb_src 0 pulse(0 {vdd} 0.7n 100p 100p 9.9n 20n)
xfb1 fb_src fb_mid vddload 0 rx_tb_inv
xfb2 fb_mid fb vddload 0 rx_tb_inv
xcomparator vrep out vddload lo hi vmid vddload 0 window_comparator
vrepsrc vrep_src 0 {0.875*vdd/1.8}
rrep vrep_src vrep 1k
xlogic out 0 0 vddload vddload logic_clock sky130_fd_sc_hd__clkbuf_1

.control
set num_threads=1

* bias-branch headroom at the common-mode limits
foreach level 0.8 1.0
  alter vcm dc=$level
  op
  let headroom_p = v(xdut.sp) - v(xdut.vbias)
  let headroom_n = v(xdut.vbias) - v(xdut.sn)
  echo "common mode $level V: vbias $&v(xdut.vbias) V, pmos vsd $&headroom_p V, nmos vds $&headroom_n V"
end
alter vcm dc=0.9

tran 5p 83n 0 10p
let vd = v(inp) - v(inn)
let half = 0.5 * v(vdd)
let low = 0.1 * v(vdd)
let high = 0.9 * v(vdd)

* settled cycle from 20 to 40 ns
let tfirst = -1
let tfall = -1
let tcross = -1
let trise = -1
let t10 = -1
let t90 = -1
let iavg = 1
meas tran tfirst when v(out)=half rise=1 from=19n > /dev/null
meas tran tfall when v(out)=half fall=1 from=19n > /dev/null
meas tran tcross when vd=0 rise=1 from=39n > /dev/null
meas tran trise when v(out)=half rise=1 from=39n > /dev/null
meas tran t10 when v(out)=low rise=1 from=39n > /dev/null
meas tran t90 when v(out)=high rise=1 from=39n > /dev/null
meas tran iavg avg i(vdd) from=20n to=40n > /dev/null

* edges after the common-mode steps
let tcrossup = -1
let triseup = -1
let tcrossdown = -1
let trisedown = -1
meas tran tcrossup when vd=0 rise=1 from=59n > /dev/null
meas tran triseup when v(out)=half rise=1 from=59n > /dev/null
meas tran tcrossdown when vd=0 rise=1 from=79n > /dev/null
meas tran trisedown when v(out)=half rise=1 from=79n > /dev/null

let delay = trise - tcross
let shiftup = (triseup - tcrossup) - delay
let shiftdown = (trisedown - tcrossdown) - delay
let shift = shiftup
if abs(shiftdown) > abs(shiftup)
  let shift = shiftdown
end

* fall and rise of one settled cycle, 19 to 40 ns
let duty_pct = 100 * (tfall - tfirst) / (trise - tfirst)
if tfirst <= 0 or tfall <= tfirst or trise <= tfall
  let duty_pct = -1
end
let delay_ps = 1e12 * delay
let rise_ps = 1e12 * (t90 - t10)
if tcross <= 0 or trise <= 0 or t10 <= 0 or t90 <= 0
  let delay_ps = -1
  let rise_ps = -1
end
let power_uw = -1e6 * iavg * v(vdd)[0]
if iavg >= 0
  let power_uw = -1
end
let cm_shift_ps = 1e12 * shift
let up_ps = 1e12 * shiftup
let down_ps = 1e12 * shiftdown
if tcrossup <= 0 or triseup <= 0 or tcrossdown <= 0 or trisedown <= 0 or delay_ps < 0
  let cm_shift_ps = 1e6
end
echo "duty_pct = $&duty_pct"
echo "delay_ps = $&delay_ps"
echo "rise_ps = $&rise_ps"
echo "power_uw = $&power_uw"
echo "cm_shift_ps = $&cm_shift_ps"
echo "edge shift at 1.0 V common mode $&up_ps ps, at 0.8 V $&down_ps ps"

* small-signal slope for a slow common-mode tone
foreach level 0.88 0.92
  alter vcm dc=$level
  tran 5p 22n 0 10p
  let vd = v(inp) - v(inn)
  let half = 0.5 * v(vdd)
  let slope_cross = -1
  let slope_rise = -1
  meas tran slope_cross when vd=0 rise=1 from=19n > /dev/null
  meas tran slope_rise when v(out)=half rise=1 from=19n > /dev/null
  let delay = slope_rise - slope_cross
  if slope_cross <= 0 or slope_rise <= 0
    let delay = 1
  end
  set delay_$level = "$&delay"
end
let slope = 1e12 * ($delay_0.92 - $delay_0.88) / 40
echo "common-mode slope at 0.9 V: $&slope ps/mV"
.endc
.end
