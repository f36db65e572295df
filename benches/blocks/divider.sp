divider block bench
.param tclk=1.25n r4=1 r3=0 r2=0 r1=0 r0=0

.subckt div_tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt div_tb_load a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* clock through a buffer stage
vclk clk_src 0 pulse({vdd} 0 0.2n 50p 50p {tclk/2-50p} {tclk})
xclk clk_src clk vdd 0 div_tb_inv

vr4 ratio4 0 {r4*vdd}
vr3 ratio3 0 {r3*vdd}
vr2 ratio2 0 {r2*vdd}
vr1 ratio1 0 {r1*vdd}
vr0 ratio0 0 {r0*vdd}

xdut clk ratio4 ratio3 ratio2 ratio1 ratio0 fb vdd_div 0 divider

* pfd feedback input inverter and its set gate
xload fb fb_load vdd 0 div_tb_load
cload fb_load 0 6f

* The chain has no reset, and from the operating point its first fb periods are irregular.
* Every cell starts idle instead, so only the first fb period is skipped.
.ic v(xdut.xcell0.qan)=1.7 v(xdut.xcell0.qbn)=1.7 v(xdut.xcell0.mon)=1.7
.ic v(xdut.xcell1.qan)=1.7 v(xdut.xcell1.qbn)=1.7 v(xdut.xcell1.mon)=1.7
.ic v(xdut.xcell2.qan)=1.7 v(xdut.xcell2.qbn)=1.7 v(xdut.xcell2.mon)=1.7
.ic v(xdut.xcell3.qan)=1.7 v(xdut.xcell3.qbn)=1.7 v(xdut.xcell3.mon)=1.7

.control
set num_threads=1

* ratio 16 at 800 MHz, with width and power
tran 20p 100n 0 40p
let half = v(vdd)[0]/2
meas tran fb_first when v(fb)=half rise=2 > /dev/null
meas tran fb_last when v(fb)=half rise=5 > /dev/null
meas tran fb_fall when v(fb)=half fall=1 td=$&fb_first > /dev/null
meas tran supply avg i(vdiv) from=$&fb_first to=$&fb_last > /dev/null
let ratio = (fb_last - fb_first)/3/1.25e-9
let width = (fb_fall - fb_first)*1e12
let power = -supply*2*half*1e6
set ratio_16 = "$&ratio"
set fb_width = "$&width"
set power = "$&power"

* other ratios at 800 MHz
foreach code 12 8 31
  let b4 = floor($code/16)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alterparam r4 = $&b4
  alterparam r3 = $&b3
  alterparam r2 = $&b2
  alterparam r1 = $&b1
  alterparam r0 = $&b0
  reset
  let tstop = (5*$code + 3)*1.25e-9
  tran 20p $&tstop 0 40p
  let half = v(vdd)[0]/2
  meas tran fb_first when v(fb)=half rise=2 > /dev/null
  meas tran fb_last when v(fb)=half rise=5 > /dev/null
  let ratio = (fb_last - fb_first)/3/1.25e-9
  set ratio_$code = "$&ratio"
end

* ratio 16 at the ends of the oscillator range
alterparam r4 = 1
alterparam r3 = 0
alterparam r2 = 0
alterparam r1 = 0
alterparam r0 = 0
alterparam tclk = 0.625n
reset
tran 20p 50n 0 30p
let half = v(vdd)[0]/2
meas tran fb_first when v(fb)=half rise=2 > /dev/null
meas tran fb_last when v(fb)=half rise=5 > /dev/null
let ratio = (fb_last - fb_first)/3/0.625e-9
set ratio_fast = "$&ratio"

alterparam tclk = 5n
reset
tran 50p 440n 0 500p
let half = v(vdd)[0]/2
meas tran fb_first when v(fb)=half rise=2 > /dev/null
meas tran fb_last when v(fb)=half rise=5 > /dev/null
let ratio = (fb_last - fb_first)/3/5e-9
set ratio_slow = "$&ratio"

echo "ratio_12 = $ratio_12"
echo "ratio_16 = $ratio_16"
echo "ratio_8 = $ratio_8"
echo "ratio_31 = $ratio_31"
echo "ratio_16_fast = $ratio_fast"
echo "ratio_16_slow = $ratio_slow"
echo "fb_width_ps = $fb_width"
echo "divider_power_uw = $power"
.endc
.end
