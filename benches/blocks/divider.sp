divider block bench
.option klu

.param tclk=1.25n

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vsup vdd 0 {vdd}
vdiv vdd_div 0 {vdd}

* ring node r0 through 1 kohm, then the ck0 chain of phase_buffers
* The chain is copied here rather than the whole cell instantiated, because the seven idle
* phases would add a quarter to the run time.
vring ring_src 0 pulse(0 {vdd} 0.2n {tclk/8} {tclk/8} {3*tclk/8} {tclk})
rring ring_src r0 1k
xfirstp first r0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn first r0 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecondp second first vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondn second first 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthirdp third second vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthirdn third second 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp clk third vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn clk third 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire_first first 0 1f
cwire_second second 0 1f
cwire_third third 0 1f
cwire_clk clk 0 4f

* phase load of ck0, as on every phase
cck0 clk 0 50f
xmux clk 0 0 vdd vdd mux sky130_fd_sc_hd__inv_1

* ratio schedule, in periods of walk
* Ratio 16 runs from the idle start for three fb periods, then each ratio of a Gray sequence
* runs for one. Each change moves one bit, and is placed where the cell that reads that
* bit is not sampling it (at least 3 clocks from any sampling edge at tt), so every fb
* period is a whole period of one ratio and none is skipped. The fixed-ratio runs set the
* first ratio by bit and move the schedule out of their window.
.param walk={tclk}
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0
vr4 ratio4 0 pwl(0 {bit4*vdd} {415.5*walk} {bit4*vdd} {415.5*walk+100p} 0)
vr3 ratio3 0 pwl(0 {bit3*vdd} {188.5*walk} {bit3*vdd} {188.5*walk+100p} {vdd})
vr2 ratio2 0 pwl(0 {bit2*vdd} {114.5*walk} {bit2*vdd} {114.5*walk+100p} {vdd} {318.5*walk} {vdd} {318.5*walk+100p} 0
+ {454.5*walk} 0 {454.5*walk+100p} {vdd})
vr1 ratio1 0 pwl(0 {bit1*vdd} {79.5*walk} {bit1*vdd} {79.5*walk+100p} {vdd} {161.5*walk} {vdd} {161.5*walk+100p} 0
+ {259.5*walk} 0 {259.5*walk+100p} {vdd} {373.5*walk} {vdd} {373.5*walk+100p} 0
+ {439.5*walk} 0 {439.5*walk+100p} {vdd} {489.5*walk} {vdd} {489.5*walk+100p} 0)
vr0 ratio0 0 pwl(0 {bit0*vdd} {64.5*walk} {bit0*vdd} {64.5*walk+100p} {vdd} {100.5*walk} {vdd} {100.5*walk+100p} 0
+ {140.5*walk} 0 {140.5*walk+100p} {vdd} {184.5*walk} {vdd} {184.5*walk+100p} 0
+ {232.5*walk} 0 {232.5*walk+100p} {vdd} {292.5*walk} {vdd} {292.5*walk+100p} 0
+ {348.5*walk} 0 {348.5*walk+100p} {vdd} {400.5*walk} {vdd} {400.5*walk+100p} 0
+ {432.5*walk} 0 {432.5*walk+100p} {vdd} {452.5*walk} {vdd} {452.5*walk+100p} 0
+ {476.5*walk} 0 {476.5*walk+100p} {vdd} {504.5*walk} {vdd} {504.5*walk+100p} 0)

xdut clk ratio4 ratio3 ratio2 ratio1 ratio0 fb vdd_div 0 divider

* pfd feedback input inverter with its set gate, and the logic's feedback-domain clock
xfbp fbb fb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfbn fbb fb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cfbb fbb 0 6f
xcounter fb 0 0 vdd vdd counter_clock sky130_fd_sc_hd__inv_1
cwire_fb fb 0 10f

* The chain has no reset, and from the operating point its first fb periods are irregular.
* Every cell starts idle instead, so only the first fb period is skipped.
.ic v(xdut.xcell0.qan)={vdd} v(xdut.xcell0.qbn)={vdd} v(xdut.xcell0.mon)={vdd}
.ic v(xdut.xcell1.qan)={vdd} v(xdut.xcell1.qbn)={vdd} v(xdut.xcell1.mon)={vdd}
.ic v(xdut.xcell2.qan)={vdd} v(xdut.xcell2.qbn)={vdd} v(xdut.xcell2.mon)={vdd}
.ic v(xdut.xcell3.qan)={vdd} v(xdut.xcell3.qbn)={vdd} v(xdut.xcell3.mon)={vdd}

.control
set num_threads=1
let wrong = 0

* every ratio at 800 MHz, one fb period each
tran 20p 650n 0 40p
let half = v(vdd)[0]/2
let tclk = 1.25e-9

* the first period after the idle start is skipped
let index = 2
foreach code 16 17 19 18 22 23 21 20 28 29 31 30 26 27 25 24 8 9 11 10 14 15 13 12
  let ratio = $code
  let next = index + 1
  let edge1 = -1
  let edge2 = -1
  meas tran edge1 when v(fb)=half rise=$&index > /dev/null
  meas tran edge2 when v(fb)=half rise=$&next > /dev/null
  let period = (edge2 - edge1)/tclk
  if edge1 <= 0 or edge2 <= edge1
    let period = -1
  end
  if abs(period - ratio) > 0.25
    let wrong = wrong + 1
  end
  echo "ratio_$code = $&period"

  if ratio eq 16
    let fall = -1
    let supply = 1
    meas tran fall when v(fb)=half fall=1 td=$&edge1 > /dev/null
    meas tran supply avg i(vdiv) from=$&edge1 to=$&edge2 > /dev/null
    let width = (fall - edge1)*1e12
    let power = -supply*v(vdd)[0]*1e6
    if fall <= edge1 or fall >= edge2 or period < 0
      let width = -1
    end
    if supply >= 0 or period < 0
      let power = -1
    end
    set fb_width = "$&width"
    set power = "$&power"

    * spare period before the first change
    let index = index + 1
  end
  let index = index + 1
end
set wrong = "$&wrong"

* ratios 16, 15 and 13 at the fast end, 1.6 GHz, the top the ring reaches in the search
* At 16 every cell divides by two, while 15 and 13 make the first cell swallow every period.
alterparam tclk=0.625n
alterparam walk=1
set fast_wrong = 0
foreach code 16 15 13
  let ratio = $code
  let bit4 = floor(ratio/16)
  let bit3 = floor(ratio/8) - 2*bit4
  let bit2 = floor(ratio/4) - 2*floor(ratio/8)
  let bit1 = floor(ratio/2) - 2*floor(ratio/4)
  let bit0 = ratio - 2*floor(ratio/2)
  alterparam bit4 = $&bit4
  alterparam bit3 = $&bit3
  alterparam bit2 = $&bit2
  alterparam bit1 = $&bit1
  alterparam bit0 = $&bit0
  reset

  * stop two clocks after the third fb edge is due
  let stop = (3*$code + 2)*0.625e-9
  tran 10p $&stop 0 20p
  let half = v(vdd)[0]/2
  let edge1 = -1
  let edge2 = -1
  meas tran edge1 when v(fb)=half rise=2 > /dev/null
  meas tran edge2 when v(fb)=half rise=3 > /dev/null
  let period = (edge2 - edge1)/0.625e-9
  if edge1 <= 0 or edge2 <= edge1
    let period = -1
  end
  let fast_wrong = $fast_wrong
  if abs(period - $code) > 0.25
    let fast_wrong = fast_wrong + 1
  end
  set fast_wrong = "$&fast_wrong"
  set fast_$code = "$&period"
  destroy all
end

* ratio 16 at the slow end, 200 MHz
alterparam tclk=5n
alterparam bit4 = 1
alterparam bit3 = 0
alterparam bit2 = 0
alterparam bit1 = 0
alterparam bit0 = 0
reset
* At 500 ps the slow input edges took 13 Newton iterations a point at -40 C, with a fifth of the
* points rejected, so this run is held to 125 ps, which takes less CPU at every corner.
tran 50p 250n 0 125p
let half = v(vdd)[0]/2
let edge1 = -1
let edge2 = -1
meas tran edge1 when v(fb)=half rise=2 > /dev/null
meas tran edge2 when v(fb)=half rise=3 > /dev/null
let period = (edge2 - edge1)/5e-9
if edge1 <= 0 or edge2 <= edge1
  let period = -1
end
set slow = "$&period"

let wrong = $wrong + $fast_wrong
if abs($slow - 16) > 0.25
  let wrong = wrong + 1
end

echo "ratio_16_fast = $fast_16"
echo "ratio_15_fast = $fast_15"
echo "ratio_13_fast = $fast_13"
echo "ratio_16_slow = $slow"
echo "wrong_ratios = $&wrong"
echo "fb_width_ps = $fb_width"
echo "divider_power_uw = $power"
.endc
.end
