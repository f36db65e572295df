ring_vco start-up from the latched state
vsupply vdd 0 {vdd}
vtune vtune 0 0.875
vband3 band3 0 {vdd}
vband2 band2 0 0
vband1 band1 0 0
vband0 band0 0 0
ven en 0 pwl(0 0 5n 0 5.1n {vdd})

* bias enabled throughout, so only the ring's own enable is tested
xbias vdd ibias_pump ibias_ring vdd 0 bias
xpumpload ibias_pump ibias_pump 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

xring vtune band3 band2 band1 band0 ibias_ring en r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 ring_vco
xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd 0 phase_buffers
cload0 ck0 0 50f
cload1 ck1 0 50f
cload2 ck2 0 50f
cload3 ck3 0 50f
cload4 ck4 0 50f
cload5 ck5 0 50f
cload6 ck6 0 50f
cload7 ck7 0 50f

* latched pattern, both outputs of a stage equal
.ic v(r0)={vdd} v(r4)={vdd} v(r5)=0 v(r1)=0 v(r2)={vdd} v(r6)={vdd} v(r7)=0 v(r3)=0

.control
set num_threads=1
tran 20p 105n
let half = mean(v(vdd)) / 2
let points = length(time)
let above = (v(r0) gt half) * (time gt 5n)
let rising = above[1,points-1] gt above[0,points-2]
let start_ok = 0
let start_ns = 100
let count = 0
let index = 0
while index lt points - 1
  if rising[index] gt 0
    let count = count + 1
    if count eq 10
      let start_ok = 1
      let start_ns = (time[index + 1] - 5n) * 1e9
    end
  end
  let index = index + 1
end
echo "start_ok = $&start_ok"
echo "start_ns = $&start_ns"
.endc
.end
