pfd block bench
.option klu

.param toff=0

.subckt pfd_tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vsup vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}

* ref and fb at 50 MHz through inverters, fb shifted by toff
vref ref_src 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
vfb fb_src 0 pulse(0 {vdd} {5n+toff} 100p 100p 9.9n 20n)
xref1 ref_src ref_mid vdd 0 pfd_tb_inv
xref2 ref_mid ref vdd 0 pfd_tb_inv
xfb1 fb_src fb_mid vdd 0 pfd_tb_inv
xfb2 fb_mid fb vdd 0 pfd_tb_inv

xdut ref fb up upb dn dnb vdd_pfd 0 pfd

* pump at code 16 on its own bias, vctrl held by the filter at mid-supply
vcode4 code4 0 {vdd}
vcode0 code0 0 0
vpreset preset 0 0
rmidtop vdd vmid 102.9k
rmidbot vmid 0 97.2k
xbias vdd ibias ibias_ring vdd 0 bias
xringload ibias_ring ibias_ring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpump up upb dn dnb code4 code0 code0 code0 code0 preset vmid ibias vctrl vrep vdd 0 charge_pump
xfilter vctrl vtune 0 loop_filter
.ic v(vctrl)={0.875*vdd/1.8} v(xfilter.zero)={0.875*vdd/1.8} v(vtune)={0.875*vdd/1.8}

.control
set num_threads=1

* zero offset, on the second reference edge
tran 10p 36n 0 10p
let half = v(vdd)[0]/2
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
let supply = 1
meas tran up_rise when v(up)=half rise=2 > /dev/null
meas tran up_fall when v(up)=half fall=2 > /dev/null
meas tran dn_rise when v(dn)=half rise=2 > /dev/null
meas tran dn_fall when v(dn)=half fall=2 > /dev/null
meas tran supply avg i(vpfd) from=14n to=34n > /dev/null
let up_width = (up_fall - up_rise)*1e12
let dn_width = (dn_fall - dn_rise)*1e12
let shortest = up_width
let longest = dn_width
if dn_width < up_width
  let shortest = dn_width
  let longest = up_width
end
let skew = abs(up_width - dn_width)
let power = -supply*v(vdd)[0]*1e6
if up_rise <= 0 or up_fall <= 0 or dn_rise <= 0 or dn_fall <= 0
  let shortest = -1
  let longest = -1
  let skew = -1
end
if supply >= 0
  let power = -1
end
set shortest = "$&shortest"
set longest = "$&longest"
set skew = "$&skew"
set power = "$&power"

* fb 100 ps late, until 2 ns past the second reference edge
alterparam toff=100p
reset
tran 10p 27n 0 10p
let half = v(vdd)[0]/2
let late_up_rise = -1
let late_up_fall = -1
let late_dn_rise = -1
let late_dn_fall = -1
meas tran late_up_rise when v(up)=half rise=2 > /dev/null
meas tran late_up_fall when v(up)=half fall=2 > /dev/null
meas tran late_dn_rise when v(dn)=half rise=2 > /dev/null
meas tran late_dn_fall when v(dn)=half fall=2 > /dev/null
let net = ((late_up_fall - late_up_rise) - (late_dn_fall - late_dn_rise))*1e12
if late_up_rise <= 0 or late_up_fall <= 0 or late_dn_rise <= 0 or late_dn_fall <= 0
  let net = 1e6
end
set net_late = "$&net"

* fb 100 ps early, the same window
alterparam toff=-100p
reset
tran 10p 27n 0 10p
let half = v(vdd)[0]/2
let early_up_rise = -1
let early_up_fall = -1
let early_dn_rise = -1
let early_dn_fall = -1
meas tran early_up_rise when v(up)=half rise=2 > /dev/null
meas tran early_up_fall when v(up)=half fall=2 > /dev/null
meas tran early_dn_rise when v(dn)=half rise=2 > /dev/null
meas tran early_dn_fall when v(dn)=half fall=2 > /dev/null
let net = ((early_up_fall - early_up_rise) - (early_dn_fall - early_dn_rise))*1e12
if early_up_rise <= 0 or early_up_fall <= 0 or early_dn_rise <= 0 or early_dn_fall <= 0
  let net = 1e6
end
set net_early = "$&net"

* net width within 10 ps of the offset, both ways
let gain = 0
if abs($net_late - 100) < 10
  if abs($net_early + 100) < 10
    let gain = 1
  end
end
echo "net_late_ps = $net_late"
echo "net_early_ps = $net_early"
echo "reset_min_ps = $shortest"
echo "reset_max_ps = $longest"
echo "skew_ps = $skew"
echo "gain_ok = $&gain"
echo "pfd_power_uw = $power"
.endc
.end
