.subckt traclk refp refn bias_en ring_en preset mode band3 band2 band1 band0 code4 code3 code2 code1 code0
+ ratio4 ratio3 ratio2 ratio1 ratio0 ref fb lo hi ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss

xreceiver refp refn ref vdd vss receiver
xpfd ref fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias_pump vctrl vrep vdd vss charge_pump
xfilter vctrl vtune vss loop_filter
xring vtune band3 band2 band1 band0 ibias_ring ring_en r0 r1 r2 r3 r4 r5 r6 r7 vdd vss ring_vco
xbuffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss phase_buffers
xdivider ck0 ratio4 ratio3 ratio2 ratio1 ratio0 fb vdd vss divider
xbias bias_en ibias_pump ibias_ring vdd vss bias
xcomparator vrep ref mode lo hi vmid vdd vss window_comparator
.ends traclk
