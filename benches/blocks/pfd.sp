pfd block bench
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

* pump switch gates
cgate_up up 0 5f
cgate_upb upb 0 5f
cgate_dn dn 0 5f
cgate_dnb dnb 0 5f

.control
set num_threads=1

* zero offset, on the second reference edge
tran 10p 36n 0 5p
let half = v(vdd)[0]/2
meas tran up_rise when v(up)=half rise=2 > /dev/null
meas tran up_fall when v(up)=half fall=2 > /dev/null
meas tran dn_rise when v(dn)=half rise=2 > /dev/null
meas tran dn_fall when v(dn)=half fall=2 > /dev/null
meas tran supply avg i(vpfd) from=14n to=34n > /dev/null
let up_width = (up_fall - up_rise)*1e12
let dn_width = (dn_fall - dn_rise)*1e12
let reset_pulse = up_width
if dn_width < up_width
  let reset_pulse = dn_width
end
let skew = abs(up_width - dn_width)
let power = -supply*2*half*1e6
set reset_pulse = "$&reset_pulse"
set skew = "$&skew"
set power = "$&power"

* fb 100 ps late
alterparam toff=100p
reset
tran 10p 36n 0 5p
let half = v(vdd)[0]/2
meas tran up_rise when v(up)=half rise=2 > /dev/null
meas tran up_fall when v(up)=half fall=2 > /dev/null
meas tran dn_rise when v(dn)=half rise=2 > /dev/null
meas tran dn_fall when v(dn)=half fall=2 > /dev/null
let net = ((up_fall - up_rise) - (dn_fall - dn_rise))*1e12
set net_late = "$&net"

* fb 100 ps early
alterparam toff=-100p
reset
tran 10p 36n 0 5p
let half = v(vdd)[0]/2
meas tran up_rise when v(up)=half rise=2 > /dev/null
meas tran up_fall when v(up)=half fall=2 > /dev/null
meas tran dn_rise when v(dn)=half rise=2 > /dev/null
meas tran dn_fall when v(dn)=half fall=2 > /dev/null
let net = ((up_fall - up_rise) - (dn_fall - dn_rise))*1e12
set net_early = "$&net"

let gain = 0
if abs($net_late - 100) < 10
  if abs($net_early + 100) < 10
    let gain = 1
  end
end
echo "net up minus dn width: $net_late ps at +100 ps, $net_early ps at -100 ps"
echo "reset_pulse_ps = $reset_pulse"
echo "skew_ps = $skew"
echo "gain_ok = $&gain"
echo "pfd_power_uw = $power"
.endc
.end
