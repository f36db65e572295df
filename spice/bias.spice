.subckt bias en ibias_pump ibias_ring vdd vss

* enable inverter
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* beta multiplier
xbm1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* four times xbm1
xbm2a vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm2b vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm2c vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm2d vbp vbn degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs degen vss vss sky130_fd_pr__res_high_po w=1 l=120
xbm3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbm4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* weak long pull-up, overridden by xsu2 once vbn is up
xsu1 kick enb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsu2 kick vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsu3 kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsu4 vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable clamps
xoffbp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffbn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffamp amp enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xoffbo vbo en vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* supply ladder, tap at half of vdd
xlad0 vdd lad1 vss sky130_fd_pr__res_high_po w=1 l=110
xlad1 lad1 lad2 vss sky130_fd_pr__res_high_po w=1 l=110
xlad2 lad2 lad3 vss sky130_fd_pr__res_high_po w=1 l=110
xlad3 lad3 lad4 vss sky130_fd_pr__res_high_po w=1 l=110
xlad4 lad4 vx vss sky130_fd_pr__res_high_po w=1 l=110
xlad5 vx lad6 vss sky130_fd_pr__res_high_po w=1 l=110
xlad6 lad6 lad7 vss sky130_fd_pr__res_high_po w=1 l=110
xlad7 lad7 lad8 vss sky130_fd_pr__res_high_po w=1 l=110
xlad8 lad8 lad9 vss sky130_fd_pr__res_high_po w=1 l=110
xlad9 lad9 ladbot vss sky130_fd_pr__res_high_po w=1 l=110
* wide so its on-resistance stays far below the 36 kohm unit
xladsw ladbot en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* error amplifier
* two tail units, so amp slews to the pass gate within the start-up time at ss, -40 C
xtail1 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xina mirror vx tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinb amp vs tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloada mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadb amp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomp amp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* vx across five units of R1 width, so the current tracks R1
* lvt keeps the gate within the amplifier's swing at 1.71 V
xpass vbo amp vs vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
* 55.7 um rather than 54.2 um takes out the 2.5 % that the output copies gain over the diode
xref0 vs ref1 vss sky130_fd_pr__res_high_po w=1 l=55.7
xref1 ref1 ref2 vss sky130_fd_pr__res_high_po w=1 l=55.7
xref2 ref2 ref3 vss sky130_fd_pr__res_high_po w=1 l=55.7
xref3 ref3 ref4 vss sky130_fd_pr__res_high_po w=1 l=55.7
xref4 ref4 vss vss sky130_fd_pr__res_high_po w=1 l=55.7

* output mirror, 1x to the pump and 2x to the ring
* 2 um length for output resistance
xmirrora vbo vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xmirrorb vbo vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xoutpumpa ibias_pump vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xoutpumpb ibias_pump vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xoutringa ibias_ring vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xoutringb ibias_ring vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xoutringc ibias_ring vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
xoutringd ibias_ring vbo vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* wire
cwire_vbp vbp vss 5f
cwire_vbn vbn vss 5f
cwire_vbo vbo vss 10f
cwire_ibias_pump ibias_pump vss 30f
cwire_ibias_ring ibias_ring vss 30f
.ends bias
