charge pump block bench
.option klu

vsupply vdd 0 {vdd}
vsupplypump vddpump 0 {vdd}
vsupplypreset vddpreset 0 {vdd}
ven enin 0 pwl(0 0 100n 0 100.2n {vdd})
ren enin en 1k

* code 16
vcode4 code4 0 {vdd}
vcode0 code0 0 0

* current test: up, then dn, then both off, at 0.45, 0.875 and 1.30 V
xbias en ibias ibiasring vdd 0 bias
xringload ibiasring ibiasring 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vup upin 0 pwl(0 0 2u 0 2.0001u {vdd} 3u {vdd} 3.0001u 0 6.5u 0 6.5001u {vdd} 7.5u {vdd} 7.5001u 0 11u 0 11.0001u {vdd} 12u {vdd} 12.0001u 0)
vupb upbin 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 3u 0 3.0001u {vdd} 6.5u {vdd} 6.5001u 0 7.5u 0 7.5001u {vdd} 11u {vdd} 11.0001u 0 12u 0 12.0001u {vdd})
vdn dnin 0 pwl(0 0 3u 0 3.0001u {vdd} 4u {vdd} 4.0001u 0 7.5u 0 7.5001u {vdd} 8.5u {vdd} 8.5001u 0 12u 0 12.0001u {vdd} 13u {vdd} 13.0001u 0)
vdnb dnbin 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0 4u 0 4.0001u {vdd} 7.5u {vdd} 7.5001u 0 8.5u 0 8.5001u {vdd} 12u {vdd} 12.0001u 0 13u 0 13.0001u {vdd})
rup upin up 1k
rupb upbin upb 1k
rdn dnin dn 1k
rdnb dnbin dnb 1k
vhold vctrl 0 pwl(0 0.45 6u 0.45 6.01u 0.875 10.5u 0.875 10.51u 1.30)
vpresetoff presetoff 0 0
xdut up upb dn dnb code4 code0 code0 code0 code0 presetoff vmidtest ibias vctrl vrep vddpump 0 charge_pump
rmidtop vdd vmidtest 102.9k
rmidbot vmidtest 0 97.2k

* preset test: filter from 0.45 V, vmid from a 50 kohm divider
xbiaspreset en ibiaspreset ibiasringpreset vdd 0 bias
xringloadpreset ibiasringpreset ibiasringpreset 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpresetin presetin 0 pwl(0 0 2u 0 2.0001u {vdd})
rpreset presetin preset 1k
vidlelow idlelow 0 0
vidlehigh idlehigh 0 {vdd}
xpump idlelow idlehigh idlelow idlehigh code4 code0 code0 code0 code0 preset vmid ibiaspreset vctrl2 vrep2 vddpreset 0 charge_pump
xfilter vctrl2 vtune2 0 loop_filter
rvmidtop vdd vmid 102.9k
rvmidbot vmid 0 97.2k

* 18 kohm resistor of the loop filter's size, read with 1 uA
iprobe 0 rprobe 1u
xrprobe rprobe 0 0 sky130_fd_pr__res_high_po w=1 l=54.2

.ic v(vctrl2)=0.45 v(xfilter.zero)=0.45 v(vtune2)=0.45 v(vrep2)=0.45

.control
set num_threads=1
tran 2n 15u uic

* segment averages
meas tran iup1 avg i(vhold) from=2.6u to=3u > /dev/null
meas tran idn1 avg i(vhold) from=3.6u to=4u > /dev/null
meas tran ilk1 avg i(vhold) from=5.6u to=6u > /dev/null
meas tran iup2 avg i(vhold) from=7.1u to=7.5u > /dev/null
meas tran idn2 avg i(vhold) from=8.1u to=8.5u > /dev/null
meas tran ilk2 avg i(vhold) from=10.1u to=10.5u > /dev/null
meas tran iup3 avg i(vhold) from=11.6u to=12u > /dev/null
meas tran idn3 avg i(vhold) from=12.6u to=13u > /dev/null
meas tran ilk3 avg i(vhold) from=14.6u to=15u > /dev/null

* replica error while idle, and its sag in the first 20 ns of one-sided steering
let rep = abs(v(vrep)-v(vctrl))
meas tran rep1 max rep from=5.6u to=6u > /dev/null
meas tran rep2 max rep from=10.1u to=10.5u > /dev/null
meas tran rep3 max rep from=14.6u to=15u > /dev/null
meas tran sag1 max rep from=2u to=2.02u > /dev/null
meas tran sag2 max rep from=6.5u to=6.52u > /dev/null
meas tran sag3 max rep from=11u to=11.02u > /dev/null
meas tran vsup avg v(vddpump) from=10.1u to=10.5u > /dev/null
meas tran vprobe avg v(rprobe) from=10.1u to=10.5u > /dev/null
meas tran ipump avg i(vsupplypump) from=10.1u to=10.5u > /dev/null

* preset settling at the pin and at the integrating capacitor
let perr = abs(v(vctrl2)-v(vmid))
meas tran tpreset when perr=0.01 cross=last > /dev/null
let cerr = abs(v(xfilter.zero)-v(vmid))
meas tran tpresetcap when cerr=0.01 cross=last > /dev/null

* figures
* source and sink currents, named apart from the up and dn nodes
let isource = vector(3)
let isink = vector(3)
let isource[0] = iup1
let isource[1] = iup2
let isource[2] = iup3
let isink[0] = -idn1
let isink[1] = -idn2
let isink[2] = -idn3
let mis = 200*abs(isource-isink)/(isource+isink)
let iup_ua = isource[1]*1e6
let idn_ua = isink[1]*1e6
let unit_ua = (isource[1]+isink[1])/2/16*1e6
let mismatch_pct = vecmax(mis)
let leak = vector(3)
let leak[0] = abs(ilk1)
let leak[1] = abs(ilk2)
let leak[2] = abs(ilk3)
let leak_na = vecmax(leak)*1e9
let reps = vector(3)
let reps[0] = rep1
let reps[1] = rep2
let reps[2] = rep3
let vrep_error_mv = vecmax(reps)*1e3
let sags = vector(3)
let sags[0] = sag1
let sags[1] = sag2
let sags[2] = sag3
let vrep_sag_mv = vecmax(sags)*1e3
let preset_us = tpreset*1e6-2
let preset_cap_us = tpresetcap*1e6-2
let unit_r1_mv = unit_ua*vprobe*1e3
let pump_power_uw = -ipump*vsup*1e6
echo "iup_ua = $&iup_ua"
echo "idn_ua = $&idn_ua"
echo "unit_ua = $&unit_ua"
echo "mismatch_pct = $&mismatch_pct"
echo "leak_na = $&leak_na"
echo "vrep_error_mv = $&vrep_error_mv"
echo "vrep_sag_mv = $&vrep_sag_mv"
echo "preset_us = $&preset_us"
echo "preset_cap_us = $&preset_cap_us"
echo "unit_r1_mv = $&unit_r1_mv"
echo "pump_power_uw = $&pump_power_uw"
.endc
.end
