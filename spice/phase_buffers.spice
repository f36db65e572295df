.subckt phase_buffers r0 r1 r2 r3 r4 r5 r6 r7 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 vdd vss

* phase 0
* The first stage switches on the ring node's slow edge (about 6 mV/ps), so its nfet's
* threshold sets the phase. At 2.5/0.3 um its sigma is 5.5 mV, against 24 mV at 0.84/0.15 um.
* A smaller pfet would unload the ring node but moves the duty cycle off 50 %.
xfirstp0 first0 r0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn0 first0 r0 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecondp0 second0 first0 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondn0 second0 first0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long nfet, as a short one of the same drive has 2.5 times the threshold sigma
xthirdp0 third0 second0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthirdn0 third0 second0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* drives 50 fF, the mux inverter and the divider clock input
xoutp0 ck0 third0 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn0 ck0 third0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
cwire_first0 first0 vss 1f
cwire_second0 second0 vss 1f
cwire_third0 third0 vss 1f
cwire_ck0 ck0 vss 4f

* phase 1
xfirstp1 first1 r1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn1 first1 r1 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecondp1 second1 first1 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondn1 second1 first1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthirdp1 third1 second1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthirdn1 third1 second1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp1 ck1 third1 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn1 ck1 third1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* copy of the divider's clock input, as ck0 drives the real one
xdummyp1 dummy1 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn1 dummy1 ck1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_first1 first1 vss 1f
cwire_second1 second1 vss 1f
cwire_third1 third1 vss 1f
cwire_ck1 ck1 vss 4f

* phase 2
xfirstp2 first2 r2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn2 first2 r2 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecondp2 second2 first2 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondn2 second2 first2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthirdp2 third2 second2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthirdn2 third2 second2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp2 ck2 third2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn2 ck2 third2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummyp2 dummy2 ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn2 dummy2 ck2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_first2 first2 vss 1f
cwire_second2 second2 vss 1f
cwire_third2 third2 vss 1f
cwire_ck2 ck2 vss 4f

* phase 3
xfirstp3 first3 r3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn3 first3 r3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecondp3 second3 first3 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondn3 second3 first3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthirdp3 third3 second3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthirdn3 third3 second3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp3 ck3 third3 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn3 ck3 third3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummyp3 dummy3 ck3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn3 dummy3 ck3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_first3 first3 vss 1f
cwire_second3 second3 vss 1f
cwire_third3 third3 vss 1f
cwire_ck3 ck3 vss 4f

* phase 4
xfirstp4 first4 r4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn4 first4 r4 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecondp4 second4 first4 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondn4 second4 first4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthirdp4 third4 second4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthirdn4 third4 second4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp4 ck4 third4 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn4 ck4 third4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummyp4 dummy4 ck4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn4 dummy4 ck4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_first4 first4 vss 1f
cwire_second4 second4 vss 1f
cwire_third4 third4 vss 1f
cwire_ck4 ck4 vss 4f

* phase 5
xfirstp5 first5 r5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn5 first5 r5 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecondp5 second5 first5 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondn5 second5 first5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthirdp5 third5 second5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthirdn5 third5 second5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp5 ck5 third5 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn5 ck5 third5 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummyp5 dummy5 ck5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn5 dummy5 ck5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_first5 first5 vss 1f
cwire_second5 second5 vss 1f
cwire_third5 third5 vss 1f
cwire_ck5 ck5 vss 4f

* phase 6
xfirstp6 first6 r6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn6 first6 r6 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecondp6 second6 first6 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondn6 second6 first6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthirdp6 third6 second6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthirdn6 third6 second6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp6 ck6 third6 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn6 ck6 third6 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummyp6 dummy6 ck6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn6 dummy6 ck6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_first6 first6 vss 1f
cwire_second6 second6 vss 1f
cwire_third6 third6 vss 1f
cwire_ck6 ck6 vss 4f

* phase 7
xfirstp7 first7 r7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfirstn7 first7 r7 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
xsecondp7 second7 first7 vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsecondn7 second7 first7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xthirdp7 third7 second7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xthirdn7 third7 second7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
xoutp7 ck7 third7 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xoutn7 ck7 third7 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummyp7 dummy7 ck7 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn7 dummy7 ck7 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_first7 first7 vss 1f
cwire_second7 second7 vss 1f
cwire_third7 third7 vss 1f
cwire_ck7 ck7 vss 4f
.ends phase_buffers
