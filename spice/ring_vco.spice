.subckt ring_stage inp inn outp outn vbp vbn force forceb arm vdd vss

* starved inverter to outp
* lvt at its shortest length, above twice the core minimum
xtopp topp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
* inverter sized for band 15 above 800 MHz at ss
xupp outp inp topp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdownp outp inp bottomp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2x min length for flicker
xbottomp bottomp vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58

* starved inverter to outn
xtopn topn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=36 l=0.35 ad=10.44 as=10.44 pd=72.58 ps=72.58
xupn outn inn topn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
xdownn outn inn bottomn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbottomn bottomn vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 ad=6.96 as=6.96 pd=48.58 ps=48.58

* latch, about a fifth of the inverter drive
xlatchtopp latchtopp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatchupp outp outn latchtopp vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xlatchdownp outp outn latchbottomp vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatchbottomp latchbottomp vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlatchtopn latchtopn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
xlatchupn outn outp latchtopn vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
xlatchdownn outn outp latchbottomn vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlatchbottomn latchbottomn vbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58

* latch-up breaker: with both inputs low for longer than an edge, the pull-up of outp is
* grounded, so outp falls through its own pfet and the latch
* one minimum n gate on each input keeps the phase load small, and the long load, fed from
* arm, sets the delay
xlowinp bothlow inp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlowinn bothlow inn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlowload bothlow vss arm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sinks the 0.5 to 1.1 mA that the pull-up gives at 0.6 V in a latched state
xbreak topp bothlow vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* dummy, so both halves of every stage match
xbreakdummy topn vss vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* enable force and its dummies, the same on every stage so the loads match
xforcep outp forceb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummyp outp vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdummyn outn vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xforcen outn force vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends ring_stage

.subckt ring_bank node bit3 bit2 bit1 bit0 hold3 hold2 hold1 hold0 vss

* binary units of one 2 um plate, repeated because the kit ignores mult
xunit0_1 node plate0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* switch width in step with its plates
xswitch0 plate0 bit0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit1_1 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit1_2 node plate1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch1 plate1 bit1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xunit2_1 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit2_2 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit2_3 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit2_4 node plate2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch2 plate2 bit2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit3_1 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_2 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_3 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_4 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_5 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_6 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_7 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xunit3_8 node plate3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xswitch3 plate3 bit3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* plate holds
* an off plate follows about 90 % of the node, so it is held at mid-supply to keep it
* inside the rails and its switch's drain diode off
* legs of 26 kohm at the minimum width, the least capacitance per ohm, each short enough
* at 800 MHz for the kit's lumped model
* bits 0 and 1 at three times their reactance at 250 MHz (69 kohm a unit), since their
* loss is set by the legs' own capacitance and more legs would not lower it
xhold0_1 plate0 leg0_1 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold0_2 leg0_1 leg0_2 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold0_3 leg0_2 leg0_3 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold0_4 leg0_3 leg0_4 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold0_5 leg0_4 leg0_5 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold0_6 leg0_5 leg0_6 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold0_7 leg0_6 leg0_7 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold0_8 leg0_7 hold0 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold1_1 plate1 leg1_1 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold1_2 leg1_1 leg1_2 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold1_3 leg1_2 leg1_3 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold1_4 leg1_3 hold1 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
* bits 2 and 3 at six times, which halves their loss and settles in about 4 ns
xhold2_1 plate2 leg2_1 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold2_2 leg2_1 leg2_2 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold2_3 leg2_2 leg2_3 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold2_4 leg2_3 hold2 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold3_1 plate3 leg3_1 vss sky130_fd_pr__res_high_po w=0.35 l=25.2
xhold3_2 leg3_1 hold3 vss sky130_fd_pr__res_high_po w=0.35 l=25.2

* fixed part of the node capacitance, sets the unit near 0.075 of it
xfixed node vss sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6

* wire
* via stacks from the bottom plates, and the straps between legs
cwire_plate0 plate0 vss 0.2f
cwire_plate1 plate1 vss 0.2f
cwire_plate2 plate2 vss 0.2f
cwire_plate3 plate3 vss 0.2f
cwire_leg0_1 leg0_1 vss 0.1f
cwire_leg0_2 leg0_2 vss 0.1f
cwire_leg0_3 leg0_3 vss 0.1f
cwire_leg0_4 leg0_4 vss 0.1f
cwire_leg0_5 leg0_5 vss 0.1f
cwire_leg0_6 leg0_6 vss 0.1f
cwire_leg0_7 leg0_7 vss 0.1f
cwire_leg1_1 leg1_1 vss 0.1f
cwire_leg1_2 leg1_2 vss 0.1f
cwire_leg1_3 leg1_3 vss 0.1f
cwire_leg2_1 leg2_1 vss 0.1f
cwire_leg2_2 leg2_2 vss 0.1f
cwire_leg2_3 leg2_3 vss 0.1f
cwire_leg3_1 leg3_1 vss 0.1f
.ends ring_bank

.subckt ring_vco vtune band3 band2 band1 band0 ibias en r0 r1 r2 r3 r4 r5 r6 r7 vdd vss

* band select, a high band bit removes its capacitors
xbandp0 bandb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandn0 bandb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandp1 bandb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandn1 bandb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandp2 bandb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandn2 bandb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbandp3 bandb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbandn3 bandb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* enable
xenablep enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenablen enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* floor current, about 7.5 times ibias, filtered and degenerated
* a quarter of a floor unit: the gate voltage it adds over a unit gives the floor a part that
* rises with temperature, which offsets the stacks' fall below
xibiasdiode ibias ibias ibiassource vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 69 squares against the units' 77 sets the floor at 27 C
xibiasres ibiassource vss vss sky130_fd_pr__res_high_po w=1 l=69
* 2 Mohm and 20 pF, a 4 kHz pole, since the floor carries no tuning
xfilterres1 ibias filter1 vss sky130_fd_pr__res_high_po w=0.35 l=270
xfilterres2 filter1 filter2 vss sky130_fd_pr__res_high_po w=0.35 l=270
xfilterres3 filter2 filter3 vss sky130_fd_pr__res_high_po w=0.35 l=270
xfilterres4 filter3 filter4 vss sky130_fd_pr__res_high_po w=0.35 l=270
xfilterres5 filter4 filter5 vss sky130_fd_pr__res_high_po w=0.35 l=270
xfilterres6 filter5 filter6 vss sky130_fd_pr__res_high_po w=0.35 l=270
xfilterres7 filter6 filter7 vss sky130_fd_pr__res_high_po w=0.35 l=270
xfilterres8 filter7 floorgate vss sky130_fd_pr__res_high_po w=0.35 l=270
xfiltercap1 floorgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfiltercap2 floorgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfiltercap3 floorgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xfiltercap4 floorgate vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* filter precharge
* While en is low a follower copies ibias onto the filter capacitor, so the floor gate
* settles within the sequencer's bias wait. A switch across the filter would put the 20 pF
* on the bias line instead, and both would then take 2 to 3 us to settle.
* The follower engages only after en has been low for a few hundred nanoseconds, since it
* pulls the gate down as it starts and a restart's 80 ns pulse must leave the gate alone.
xengagedelay engageslow en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xengageclear engageslow en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xengagecap engageslow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xengageinvp engageb engageslow vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xengageinvn engageb engageslow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xengagebufp engage engageb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xengagebufn engage engageb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* tail of three ibias units in one device
xprechargetail prechargetail ibias prechargeunit vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xprechargeres prechargeunit prechargeoff vss sky130_fd_pr__res_high_po w=3 l=69
xprechargeswitch prechargeoff engage vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pair and mirror, long for a low offset
xprechargeina prechargemirror ibias prechargetail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xprechargeinb prechargeout prechargeout prechargetail vss sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58
xprechargeloada prechargemirror prechargemirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
xprechargeloadb prechargeout prechargemirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58
* The pass gate keeps the follower's own charge off the filter when it turns off. Its
* output rests on ibias while the follower is off, so the open gate sees no voltage to leak
* across.
xprechargepassn prechargeout engage floorgate vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xprechargepassp prechargeout engageb floorgate vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprechargepark prechargeout engage ibias vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* seven units of 25 kohm, 0.5 V each, so a unit's noise is close to 4kT/R
* wide lvt in weak inversion keeps headroom below vbp and passes 0.87 to 0.9 of the folded
* pfet current
xfloor1 vbp floorgate floorsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfloor2 vbp floorgate floorsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfloor3 vbp floorgate floorsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfloor4 vbp floorgate floorsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfloor5 vbp floorgate floorsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfloor6 vbp floorgate floorsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfloor7 vbp floorgate floorsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xfloorres1 floorsource vss vss sky130_fd_pr__res_high_po w=1 l=77
xfloorres2 floorsource vss vss sky130_fd_pr__res_high_po w=1 l=77
xfloorres3 floorsource vss vss sky130_fd_pr__res_high_po w=1 l=77
xfloorres4 floorsource vss vss sky130_fd_pr__res_high_po w=1 l=77
xfloorres5 floorsource vss vss sky130_fd_pr__res_high_po w=1 l=77
xfloorres6 floorsource vss vss sky130_fd_pr__res_high_po w=1 l=77
xfloorres7 floorsource vss vss sky130_fd_pr__res_high_po w=1 l=77

* complementary V-to-I: the nfet adds (vtune - vgsn)/R and the pfet removes
* (vdd - vtune - vgsp)/R, so the gate voltages' drift cancels to first order
* both reach the vbp diode with no mirror between, so only the diode's own noise joins theirs
* lvt, so the nfet conducts from about 0.45 V, and narrow enough to stay saturated below vbp at 1.3 V
xtunen vbp vtune tunesource vss sky130_fd_pr__nfet_01v8_lvt w=25 l=0.15 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 32 squares, 2.5 times the current of the first ring for 0.4 of its referred noise power
xtuneresn tunesource vss vss sky130_fd_pr__res_high_po w=1 l=32
xtuneresp vdd tunesourcep vss sky130_fd_pr__res_high_po w=1 l=32
* drains into the floor's source, since vbp leaves the pfet no headroom at low vtune
* body on source, since the source sits up to 1.1 V below vdd
xtunep floorsource vtune tunesourcep tunesourcep sky130_fd_pr__pfet_01v8_lvt w=25 l=0.35 ad=7.25 as=7.25 pd=50.58 ps=50.58

* starving gates, 2.5 times the diode current of the first ring
* each stack acts as one device at the starving density with the starving length's threshold,
* and its area sets the flicker that all eight stages share
xvbpdiode1 vbpstack1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 ad=6.525 as=6.525 pd=45.58 ps=45.58
xvbpdiode2 vbpstack2 vbp vbpstack1 vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 ad=6.525 as=6.525 pd=45.58 ps=45.58
xvbpdiode3 vbpstack3 vbp vbpstack2 vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 ad=6.525 as=6.525 pd=45.58 ps=45.58
xvbpdiode4 vbp vbp vbpstack3 vdd sky130_fd_pr__pfet_01v8_lvt w=22.5 l=0.35 ad=6.525 as=6.525 pd=45.58 ps=45.58
* 0.93 of the vbp current, to keep the ring's power within 4 mW
xvbnfeed1 feedstack1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58
xvbnfeed2 feedstack2 vbp feedstack1 vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58
xvbnfeed3 feedstack3 vbp feedstack2 vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58
xvbnfeed4 vbn vbp feedstack3 vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58
xvbndiode1 vbn vbn vbnstack1 vss sky130_fd_pr__nfet_01v8 w=11.9 l=0.3 ad=3.451 as=3.451 pd=24.38 ps=24.38
xvbndiode2 vbnstack1 vbn vbnstack2 vss sky130_fd_pr__nfet_01v8 w=11.9 l=0.3 ad=3.451 as=3.451 pd=24.38 ps=24.38
xvbndiode3 vbnstack2 vbn vbnstack3 vss sky130_fd_pr__nfet_01v8 w=11.9 l=0.3 ad=3.451 as=3.451 pd=24.38 ps=24.38
xvbndiode4 vbnstack3 vbn vbnstack4 vss sky130_fd_pr__nfet_01v8 w=11.9 l=0.3 ad=3.451 as=3.451 pd=24.38 ps=24.38
xvbndiode5 vbnstack4 vbn vbnstack5 vss sky130_fd_pr__nfet_01v8 w=11.9 l=0.3 ad=3.451 as=3.451 pd=24.38 ps=24.38
xvbndiode6 vbnstack5 vbn vss vss sky130_fd_pr__nfet_01v8 w=11.9 l=0.3 ad=3.451 as=3.451 pd=24.38 ps=24.38

* stage 0 bias, cut while en is low so the force devices can hold it
xgaten vbn0 en vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatenb vbn0 enb vbn vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep vbp0 en vbp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatepb vbp0 enb vbp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vbn0 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp vbp0 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* four stages, one crossing in the loop
* breakers armed on stages 0 and 1, whose inputs are both low in one latched state each
xstage0 r3 r7 r0 r4 vbp0 vbn0 en enb vdd vdd vss ring_stage
xstage1 r0 r4 r5 r1 vbp vbn vdd vss vdd vdd vss ring_stage
xstage2 r5 r1 r2 r6 vbp vbn vdd vss vss vdd vss ring_stage
xstage3 r2 r6 r7 r3 vbp vbn vdd vss vss vdd vss ring_stage

* hold lines, at mid-supply while a bit is off and grounded while it is on, so a selected
* unit's hold carries no current
* wide enough that the buffer, not the gates, sets how fast a line recharges
xholdn0 mid band0 hold0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdp0 mid bandb0 hold0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdoff0 hold0 bandb0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn1 mid band1 hold1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdp1 mid bandb1 hold1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdoff1 hold1 bandb1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn2 mid band2 hold2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdp2 mid bandb2 hold2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdoff2 hold2 bandb2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdn3 mid band3 hold3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdp3 mid bandb3 hold3 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xholdoff3 hold3 bandb3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mid-supply buffer
* a class-AB follower pair, since a resistive divider of the same current would take tens of
* nanoseconds to recharge the plates after a start or a band change
* the string's resistors differ because the nfet diode's gate voltage exceeds the pfet's by
* about 0.2 V, which leaves mid within 13 mV of vdd/2 at every corner
* lvt, with the pfet bodies on their sources, so the string keeps about 1.9 uA at 1.71 V
xmidtop vdd midgaten vss sky130_fd_pr__res_high_po w=0.35 l=140
xmiddioden midgaten midgaten midref vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmiddiodep midgatep midgatep midref midref sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmidbottom midgatep vss vss sky130_fd_pr__res_high_po w=0.35 l=260
* four times the diodes, 9 to 12 uA standing and 0.28 to 0.49 mS, so the 1.1 pF of off
* units at band 15 settle in about 4 ns
xmidup vdd midgaten mid vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmiddown vss midgatep mid mid sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* band banks
xbank0 r0 bandb3 bandb2 bandb1 bandb0 hold3 hold2 hold1 hold0 vss ring_bank
xbank1 r1 bandb3 bandb2 bandb1 bandb0 hold3 hold2 hold1 hold0 vss ring_bank
xbank2 r2 bandb3 bandb2 bandb1 bandb0 hold3 hold2 hold1 hold0 vss ring_bank
xbank3 r3 bandb3 bandb2 bandb1 bandb0 hold3 hold2 hold1 hold0 vss ring_bank
xbank4 r4 bandb3 bandb2 bandb1 bandb0 hold3 hold2 hold1 hold0 vss ring_bank
xbank5 r5 bandb3 bandb2 bandb1 bandb0 hold3 hold2 hold1 hold0 vss ring_bank
xbank6 r6 bandb3 bandb2 bandb1 bandb0 hold3 hold2 hold1 hold0 vss ring_bank
xbank7 r7 bandb3 bandb2 bandb1 bandb0 hold3 hold2 hold1 hold0 vss ring_bank

* wire
cwire_r0 r0 vss 5f
cwire_r1 r1 vss 5f
cwire_r2 r2 vss 5f
cwire_r3 r3 vss 5f
cwire_r4 r4 vss 5f
cwire_r5 r5 vss 5f
cwire_r6 r6 vss 5f
cwire_r7 r7 vss 5f
cwire_vbn vbn vss 20f
cwire_vbp vbp vss 20f
cwire_floorsource floorsource vss 10f
cwire_floorgate floorgate vss 10f
cwire_prechargeout prechargeout vss 5f
cwire_prechargemirror prechargemirror vss 5f
cwire_prechargetail prechargetail vss 5f
cwire_engageslow engageslow vss 2f
cwire_engage engage vss 5f
cwire_engageb engageb vss 5f
cwire_tunesource tunesource vss 5f
cwire_tunesourcep tunesourcep vss 5f
cwire_vbn0 vbn0 vss 5f
cwire_vbp0 vbp0 vss 5f
cwire_bandb0 bandb0 vss 10f
cwire_bandb1 bandb1 vss 10f
cwire_bandb2 bandb2 vss 10f
cwire_bandb3 bandb3 vss 10f
cwire_en en vss 5f
cwire_hold0 hold0 vss 10f
cwire_hold1 hold1 vss 10f
cwire_hold2 hold2 vss 10f
cwire_hold3 hold3 vss 10f
cwire_mid mid vss 5f
cwire_midref midref vss 2f
cwire_midgaten midgaten vss 2f
cwire_midgatep midgatep vss 2f
.ends ring_vco
