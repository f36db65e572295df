* input inverter
.subckt pfd_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* input nand
.subckt pfd_set a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast set edge
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

* latch nand
.subckt pfd_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* output nand, reset on the top input
.subckt pfd_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sharp edges keep short pulses linear
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc s2 c vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

* reset nand
.subckt pfd_nand4 a b c d y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna y a s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ small, its miller kick delays the late set node
xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnc s2 c s3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xnd s3 d vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* reset delay, two inverters
.subckt pfd_delay a y vdd vss
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak stage sets the reset delay
xn1 mid a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp2 y mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives four gates and the wire
xn2 y mid vss vss sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ trimmed for 150 to 250 ps pulses over corners
.ends

* complementary drivers, yn and yp cross together
.subckt pfd_split a yn yp vdd vss
xp0 ab a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn0 ab a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ isolates the nand3 tail from the outputs
xtp t vss ab vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate matched to the inverter delay
xtn t vdd ab vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip c ab vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xin c ab vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xp1 yn t vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 5 fF pump switch plus wire
xn1 yn t vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 yp c vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2 yp c vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends

.subckt pfd ref fb up upb dn dnb vdd vss
xref_in ref refb vdd vss pfd_inv
xfb_in fb fbb vdd vss pfd_inv

* up latch
xup_set refb upn set_up vdd vss pfd_set
xup_latch set_up hold_up latch_up vdd vss pfd_nand2
xup_hold latch_up rst hold_up vdd vss pfd_nand2
xup_out rst set_up latch_up upn vdd vss pfd_nand3

* down latch
xdn_set fbb dnn set_dn vdd vss pfd_set
xdn_latch set_dn hold_dn latch_dn vdd vss pfd_nand2
xdn_hold latch_dn rst hold_dn vdd vss pfd_nand2
xdn_out rst set_dn latch_dn dnn vdd vss pfd_nand3

* reset
xreset set_up latch_up set_dn latch_dn rstn vdd vss pfd_nand4
xdelay rstn rst vdd vss pfd_delay
cwire_rst rst vss 3f

* outputs
xup_drv upn upb up vdd vss pfd_split
xdn_drv dnn dnb dn vdd vss pfd_split
cwire_up up vss 2f
cwire_upb upb vss 2f
cwire_dn dn vss 2f
cwire_dnb dnb vss 2f
.ends pfd
