.subckt loop_filter vctrl vtune vss

* zero resistor and integrating capacitor
xr1 vctrl zero vss sky130_fd_pr__res_high_po w=1 l=54.2
* four 5 pF plates, 20 pF in all
xc1a zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1b zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1c zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xc1d zero vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* ripple capacitor, 0.25 pF here and the rest from the pump, buffer and preset switch
xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* third pole, 0.175 pF here and the rest from the ring's V-to-I input
xr3 vctrl vtune vss sky130_fd_pr__res_high_po w=1 l=29.6
xc3 vtune vss sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

* wire
cwire_vctrl vctrl vss 15f
cwire_vtune vtune vss 10f
.ends loop_filter
