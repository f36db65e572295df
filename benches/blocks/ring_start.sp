ring_vco start-up from both latched states
.option klu

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* level: 1 starts with r0 = r4 high, 0 with r0 = r4 low
* pulsed: 1 holds en low until 5 ns, 0 has it high from power-up
* running: 1 starts with one edge in flight instead of a latched state
.param level = 1
.param pulsed = 0
.param running = 0
.param release = 5n
.param tune = 0.875
.param band = 1

vsupply vdd 0 {vdd}
vtune vtune 0 {tune}
vband3 band3 0 {band * vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0

* bias enabled throughout, so only the ring's own enable is tested
xbias vdd ibias_pump ibias_ring vdd 0 bias
xpumpload ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable from the logic
venable enable_source 0 pwl(0 {pulsed * vdd} {release} {pulsed * vdd} {release + 100p} 0)
xenable enable_source 0 0 vdd vdd en sky130_fd_sc_hd__inv_1

xring vtune band3 band2 band1 band0 ibias_ring en r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring_vco
xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 phase_buffers

* placement mux load on every phase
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

* latched state, equal levels in each pair, or the second of each pair flipped
.ic v(r0)={level * vdd} v(r4)={(level + running * (1 - 2 * level)) * vdd}
+ v(r5)={(1 - level) * vdd} v(r1)={(1 - level + running * (2 * level - 1)) * vdd}
+ v(r2)={level * vdd} v(r6)={(level + running * (1 - 2 * level)) * vdd}
+ v(r7)={(1 - level) * vdd} v(r3)={(1 - level + running * (2 * level - 1)) * vdd}

.save v(vdd) v(en) v(r0) v(xring.xstage0.bothlow) v(xring.xstage1.bothlow)

.control
set num_threads=1

* running results are kept in variables, since destroy removes every vector
set start_ok = 1
set start_ns = 0
foreach level 1 0
  foreach pulsed 0 1
    alterparam level = $level
    alterparam pulsed = $pulsed
    reset

    * The run stops at 35 ns when ten edges are in by then, as they are at every corner,
    * and is repeated over the whole window when they are not. The window ends 10 ns past
    * 100 ns, so a late tenth edge is still seen as late.
    set counted = 0
    foreach stop 35n 115n
      if $counted = 0
        tran 20p $stop
        linearize

        * an edge counts only after a fall below 30 % and a rise above 70 % of the supply,
        * so a ring hung near mid-supply gives none
        let supply = mean(v(vdd))
        let enable = v(en)
        let wave = v(r0)
        let points = length(time)
        let begin = -1
        let count = 0
        let armed = 0
        let index = 0
        while index lt points
          if begin lt 0
            if enable[index] gt supply / 2
              let begin = time[index]
            end
          end
          if begin ge 0
            if time[index] gt begin + 100n
              break
            end
            if wave[index] lt 0.3 * supply
              let armed = 1
            end
            if armed * (wave[index] gt 0.7 * supply) gt 0
              let armed = 0
              let count = count + 1
              if count eq 10
                break
              end
            end
          end
          let index = index + 1
        end
        if count eq 10
          set counted = 1
        end
      end
    end

    * a start not seen inside the window prints 1000 ns
    let taken = 1000
    if count eq 10
      let taken = (time[index] - begin) * 1e9
    end
    let all_ok = $start_ok * (count eq 10)
    let worst = $start_ns
    if taken gt worst
      let worst = taken
    end
    set start_ok = "$&all_ok"
    set start_ns = "$&worst"

    if $level = 1
      set state = a
    else
      set state = b
    end
    if $pulsed = 1
      set mode = pulse
    else
      set mode = high
    end
    echo "start_{$state}_{$mode}_ns = $&taken"
    destroy all
  end
end

* breaker trigger on the armed stages in a running ring at band 0, at vtune 0, where the
* floor current alone runs it, and at 0.45 V, the low end of the control range
* A ring that is not running by 10 ns prints 10 V.
alterparam level = 1
alterparam pulsed = 0
alterparam running = 1
alterparam band = 0
foreach end 0 1
  let tune = 0.45 * $end
  alterparam tune = $&tune
  reset
  tran 20p 40n
  let supply = mean(v(vdd))
  let peak0 = 10
  let peak1 = 10
  let fourth = -1
  meas tran peak0 max v(xring.xstage0.bothlow) from=10n to=40n > /dev/null
  meas tran peak1 max v(xring.xstage1.bothlow) from=10n to=40n > /dev/null
  meas tran fourth when v(r0)=0.7*supply rise=4 from=10n > /dev/null
  let peak = max(peak0, peak1)
  if fourth < 10n
    let peak = 10
  end
  set peak_$end = "$&peak"
  destroy all
end

echo "start_ok = $start_ok"
echo "start_ns = $start_ns"
echo "trigger_peak_v = $peak_0"
echo "trigger_peak_low_end_v = $peak_1"
.endc
.end
