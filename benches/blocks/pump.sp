charge pump in lock, driven by the pfd, with the ring's gain for the reference spur

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The net charge is a tenth of each pulse's charge, so it needs each pulse to about 0.1 %.
* The time step is set by the truncation error, which ngspice takes relative to each
* capacitor's whole charge, and the filter and the pump's large devices hold picocoulombs: at
* reltol 1e-4 the net charge was up to 0.1 fC (4.7 ps) off, whatever the step limit. At 2e-5
* it is within 0.01 fC of runs at 1e-5 and 1e-6 (doc/notes/charge_pump-lock-bench-cpu.md),
* and a step limit of 1 ns, which only the quiet part of a cycle reaches, does not move it.
.option reltol=2e-5
.options klu

* mode 0 locks the pfd and pump with the ring held off, mode 1 runs the ring from a tune source
.param mode = 0
.param scale = {vdd / 1.8}
.param clock = {vdd * (1 - mode)}

.subckt pump_tb_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* supplies
vsupply vdd 0 {vdd}
vpump vddpump 0 {vdd}
vring vddring 0 {vdd}
vbuffers vddbuffers 0 {vdd}

* reference and feedback at 50 MHz with equal edges, each through two inverters
vref ref_src 0 pulse(0 {clock} 10n 100p 100p 9.9n 20n)
* the pump gain run moves the feedback edge by an alter of this source
vfb fb_src 0 pulse(0 {clock} 10n 100p 100p 9.9n 20n)
rref ref_src ref_in 1k
rfb fb_src fb_in 1k
xref1 ref_in ref_mid vdd 0 pump_tb_inv
xref2 ref_mid ref vdd 0 pump_tb_inv
xfb1 fb_in fb_mid vdd 0 pump_tb_inv
xfb2 fb_mid fb vdd 0 pump_tb_inv

xpfd ref fb up upb dn dnb vdd 0 pfd

* code 16, preset off, vmid from a ladder
vcode4 code4 0 {vdd}
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
vpreset preset 0 0
rmidtop vdd vmid 102.9k
rmidbot vmid 0 97.2k

xbias vdd ibias_pump ibias_ring vdd 0 bias
xpump up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias_pump pumpout vrep vddpump 0 charge_pump

* pump current into the filter
vcharge pumpout vctrl 0
xfilter vctrl vtune 0 loop_filter

* filter start: in the operating point a source holds vctrl, and so the filter's zero and
* vtune, at the lock point; the switch opens in the transient's first picosecond. Each lock
* run sets the point by an alter of vstart, so the runs share one parse of the deck. In mode
* 1 vtune sits at the tune source's voltage in the operating point; the .ic this replaces held
* it at 0.875 V, and the ring's gain, read within ten cycles of the start, came out 8 % low.
vstart start 0 {0.875 * scale}
vhold hold 0 pulse(1 0 0 1p 1p 1 2)
shold start vctrl hold 0 filter_hold
.model filter_hold sw vt=0.5 vh=0 ron=1 roff=1e15

* pfd idle in the operating point; in some mismatch samples the operating point otherwise
* held dn asserted and vrep 170 mV off, which took over 100 ns to clear
.ic v(xpfd.upn)={vdd} v(xpfd.dnn)={vdd}

* the ring is the filter's load; in mode 1 a source drives vtune through 1 ohm, in mode 0
* the resistor is open
vtunedrive tunedrive 0 {0.875 * scale}
rtunedrive tunedrive vtune {1 + 1e15 * (1 - mode)}
ven en 0 {vdd * mode}
vband3 band3 0 0
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
xring vtune band3 band2 band1 band0 ibias_ring en r0 r1 r2 r3 r4 r5 r6 r7 vddring 0 ring_vco
xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vddbuffers 0 phase_buffers

* placement mux load on every phase, and the divider input on ck0
cload0 ck0 0 50f
cload1 ck1 0 50f
cload2 ck2 0 50f
cload3 ck3 0 50f
cload4 ck4 0 50f
cload5 ck5 0 50f
cload6 ck6 0 50f
cload7 ck7 0 50f
xmux0 ck0 0 0 vdd vdd mux0 sky130_fd_sc_hd__inv_1
xmux1 ck1 0 0 vdd vdd mux1 sky130_fd_sc_hd__inv_1
xmux2 ck2 0 0 vdd vdd mux2 sky130_fd_sc_hd__inv_1
xmux3 ck3 0 0 vdd vdd mux3 sky130_fd_sc_hd__inv_1
xmux4 ck4 0 0 vdd vdd mux4 sky130_fd_sc_hd__inv_1
xmux5 ck5 0 0 vdd vdd mux5 sky130_fd_sc_hd__inv_1
xmux6 ck6 0 0 vdd vdd mux6 sky130_fd_sc_hd__inv_1
xmux7 ck7 0 0 vdd vdd mux7 sky130_fd_sc_hd__inv_1
xdivin ck0 0 0 vdd vdd divin sky130_fd_sc_hd__inv_1

* 1 in a mismatch sample
vsample sample 0 {MC_MM_SWITCH}

* one edge in flight at the start; in mode 0 the held-off ring settles from it in the first
* nanoseconds, long before the lock window. In mode 1 the period is within 1 % from the
* second cycle, which serves the band search, and within 0.1 % after the fifth, which the
* gain needs.
.ic v(r0)={vdd} v(r5)=0 v(r2)={vdd} v(r7)=0 v(r4)=0 v(r1)={vdd} v(r6)=0 v(r3)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* search state, kept in the constant plot across runs
let target = 800e6
let ratio = 1.068
let jump = 0
let measured = 0
let vddv = 0
let half = 0
let vmidtune = 0
let band = 8
let direction = 1
let searching = 1
let phase = 0
let runs = 0
let freq = 0
let guess = 0
let lastband = 8
let lastfreq = 0
let bestband = 8
let bestfreq = 0
let tuneset = 0
let tunelock = 0
let lasttune = 0
let steps = 0
let flow = 0
let fhigh = 0
let level = 0
let kvco = 0
let tstep = 0
let tstop = 0

* lock runs from their operating points, each as long as its window in benches/pump_post.py
* needs: after the first edge at 10 ns, three cycles of settling and two averaged at 0.55 V
* and 0.875 V, five and two at 1.20 V, where the replica buffer is slower and vrep's offset
* from vctrl moves for longer
let vddv = @vsupply[dc]
let lockpoint = 0.55 * vddv / 1.8
alter vstart dc = $&lockpoint
tran 5p 106n 0 1n
wrdata lock_low.txt i(vcharge) v(vctrl) v(vrep) v(vtune) v(ref) v(fb)

let lockpoint = 0.875 * vddv / 1.8
alter vstart dc = $&lockpoint
tran 5p 106n 0 1n
wrdata lock_mid.txt i(vcharge) v(vctrl) v(vrep) v(vtune) v(ref) v(fb)

let lockpoint = 1.20 * vddv / 1.8
alter vstart dc = $&lockpoint
tran 5p 146n 0 1n
wrdata lock_high.txt i(vcharge) v(vctrl) v(vrep) v(vtune) v(ref) v(fb)

* pump gain at mid, feedback 0.2 ns late; its charge rises for five cycles as vctrl starts
* to ramp (seven at ss), and cycles three and four give it within 0.2 % of a settled run's at
* tt and 2.6 % at ss
let lockpoint = 0.875 * vddv / 1.8
alter vstart dc = $&lockpoint
alter @vfb[pulse] = [ 0 $&vddv 10.2e-9 100e-12 100e-12 9.9e-9 20e-9 ]
tran 5p 106n 0 1n
wrdata lock_late.txt i(vcharge) v(vctrl) v(vrep) v(vtune) v(ref) v(fb)

* ring from the tune source, clocks stopped; a mismatch sample skips it, since its gain
* serves only the spur, which no sample judges
let sample = @vsample[dc]
if sample lt 0.5
  alterparam mode = 1
  reset
  option reltol=1e-3
  op
  let vddv = v(vdd)
  let half = vddv / 2
  let vmidtune = 0.875 * vddv / 1.8
  let tuneset = vmidtune
  let guess = 350e6

  * band nearest 800 MHz at mid control: band 8, jumps by the band ratio, then single steps
  * until two adjacent bands straddle 800 MHz; then the lock voltage in that band by secant
  * steps to within 1 %, and the gain 50 mV either side of it
  while phase lt 4
    let level = floor(band / 8) * vddv
    alter vband3 dc = $&level
    let level = (floor(band / 4) - 2 * floor(band / 8)) * vddv
    alter vband2 dc = $&level
    let level = (floor(band / 2) - 2 * floor(band / 4)) * vddv
    alter vband1 dc = $&level
    let level = (band - 2 * floor(band / 2)) * vddv
    alter vband0 dc = $&level
    alter vtunedrive dc = $&tuneset
    let freq = 0
    let tstep = 1 / (50 * guess)
    if phase eq 0
      let tstop = 7 / guess
      tran $&tstep $&tstop 0 $&tstep
      meas tran ringa when v(ck0)=half rise=2 > /dev/null
      meas tran ringb when v(ck0)=half rise=5 > /dev/null
      let freq = 3 / (ringb - ringa)
    else
      let tstop = 8.5 / guess
      tran $&tstep $&tstop 0 $&tstep
      meas tran ringa when v(ck0)=half rise=6 > /dev/null
      meas tran ringb when v(ck0)=half rise=9 > /dev/null
      let freq = 3 / (ringb - ringa)
    end
    let runs = runs + 1
    echo "ring run $&runs: band $&band, vtune $&tuneset V, $&freq Hz"

    if phase eq 0
      let direction = 1
      if freq gt target
        let direction = -1
      end
      if runs gt 1
        if abs(band - lastband) eq 1
          if ((freq - target) * (lastfreq - target)) le 0
            let searching = 0
          end
        end
      end
      if searching gt 0
        if ((band + direction) lt 0) or ((band + direction) gt 15)
          let searching = 0
        end
      end
      if runs ge 8
        let searching = 0
      end
      if searching gt 0
        let jump = direction
        if (runs eq 1) or (abs(band - lastband) gt 1)
          if runs gt 1
            let measured = exp(ln(freq / lastfreq) / (band - lastband))
            if measured gt 1.01
              let ratio = measured
            end
          end
          let jump = floor(ln(target / freq) / ln(ratio) + 0.5)
          if (jump * direction) le 0
            let jump = direction
          end
        end
        let lastband = band
        let lastfreq = freq
        let band = band + jump
        if band lt 0
          let band = 0
        end
        if band gt 15
          let band = 15
        end
        let guess = 0.8 * freq
        if target lt freq
          let guess = 0.8 * target
        end
      else
        let bestband = band
        let bestfreq = freq
        if abs(band - lastband) eq 1
          if abs(lastfreq - target) lt abs(freq - target)
            let bestband = lastband
            let bestfreq = lastfreq
          end
        end
        let band = bestband
        let lasttune = vmidtune
        let lastfreq = bestfreq
        let tuneset = vmidtune + 0.05
        if bestfreq gt target
          let tuneset = vmidtune - 0.05
        end
        let guess = 0.8 * bestfreq
        let phase = 1
      end
    else
      if phase eq 1
        let steps = steps + 1
        if ((freq - lastfreq) * (tuneset - lasttune)) le 0
          echo "ring frequency does not rise with vtune in band $&band"
          let phase = 4
        else
          if (abs(freq - target) lt (0.01 * target)) or (steps ge 3)
            let tunelock = tuneset
          else
            let tunelock = tuneset + (target - freq) * (tuneset - lasttune) / (freq - lastfreq)
            if tunelock lt (0.45 * vddv / 1.8)
              let tunelock = 0.45 * vddv / 1.8
            end
            if tunelock gt (1.30 * vddv / 1.8)
              let tunelock = 1.30 * vddv / 1.8
            end
            if abs(tunelock - tuneset) lt 1e-4
              let tunelock = tuneset
            end
          end
          let lasttune = tuneset
          let lastfreq = freq
          if tunelock eq tuneset
            let tuneset = tunelock - 0.05
            let guess = 0.8 * target
            let phase = 2
          else
            let tuneset = tunelock
          end
        end
      else
        if phase eq 2
          let flow = freq
          let tuneset = tunelock + 0.05
          let phase = 3
        else
          let fhigh = freq
          let phase = 4
        end
      end
    end
  end

  let kvco = (fhigh - flow) / 0.1
  let fband = bestfreq / 1e6
  let kvco_mhz = kvco / 1e6
  echo "ring_band = $&bestband"
  echo "ring_mid_mhz = $&fband"
  echo "vtune_lock_v = $&tunelock"
  echo "kvco_mhz_per_v = $&kvco_mhz"
  echo "kvco_hz_per_v = $&kvco" > ring.txt
end
.endc
.end
