.subckt window_comparator vrep clk mode lo hi vmid vdd vss

* threshold ladder
* Every piece is w=1 and the unit piece is l=13 (4.6 kohm at tt). The pieces on either side
* of vmid are whole units, so the narrow window depends on matching alone.

* bottom to drift_lo, 6.875 units
xrbottom1 vss bottom1 vss sky130_fd_pr__res_high_po w=1 l=13
xrbottom2 bottom1 bottom2 vss sky130_fd_pr__res_high_po w=1 l=13
xrbottom3 bottom2 bottom3 vss sky130_fd_pr__res_high_po w=1 l=13
xrbottom4 bottom3 bottom4 vss sky130_fd_pr__res_high_po w=1 l=13
xrbottom5 bottom4 bottom5 vss sky130_fd_pr__res_high_po w=1 l=13
xrbottom6 bottom5 bottom6 vss sky130_fd_pr__res_high_po w=1 l=13
xrbottom7 bottom6 drift_lo vss sky130_fd_pr__res_high_po w=1 l=11.23

* drift_lo to narrow_lo, 3.0625 units
xrlower1 drift_lo lower1 vss sky130_fd_pr__res_high_po w=1 l=13
xrlower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=1 l=13
xrlower3 lower2 narrow_lo vss sky130_fd_pr__res_high_po w=1 l=13.885

* narrow window, one unit each side of vmid
xrmid1 narrow_lo vmid vss sky130_fd_pr__res_high_po w=1 l=13
xrmid2 vmid narrow_hi vss sky130_fd_pr__res_high_po w=1 l=13

* narrow_hi to drift_hi, 3.0625 units
xrupper1 narrow_hi upper1 vss sky130_fd_pr__res_high_po w=1 l=13
xrupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1 l=13
xrupper3 upper2 drift_hi vss sky130_fd_pr__res_high_po w=1 l=13.885

* drift_hi to vdd, 7.5 units
xrtop1 drift_hi top1 vss sky130_fd_pr__res_high_po w=1 l=13
xrtop2 top1 top2 vss sky130_fd_pr__res_high_po w=1 l=13
xrtop3 top2 top3 vss sky130_fd_pr__res_high_po w=1 l=13
xrtop4 top3 top4 vss sky130_fd_pr__res_high_po w=1 l=13
xrtop5 top4 top5 vss sky130_fd_pr__res_high_po w=1 l=13
xrtop6 top5 top6 vss sky130_fd_pr__res_high_po w=1 l=13
xrtop7 top6 top7 vss sky130_fd_pr__res_high_po w=1 l=13
xrtop8 top7 vdd vss sky130_fd_pr__res_high_po w=1 l=5.915

cwire_drift_lo drift_lo vss 3f
cwire_narrow_lo narrow_lo vss 3f
cwire_narrow_hi narrow_hi vss 3f
cwire_drift_hi drift_hi vss 3f
cwire_vmid vmid vss 10f

* mode inverter
xmodep mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmoden mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
cwire_mode mode vss 3f
cwire_mode_b mode_b vss 5f

* tap select
* lvt switches, because a standard pair is nearly off at 0.9 V in the slow corner at 1.71 V
xselnarrowlon narrow_lo mode ref_lo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselnarrowlop narrow_lo mode_b ref_lo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseldriftlon drift_lo mode_b ref_lo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseldriftlop drift_lo mode ref_lo vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xselnarrowhin narrow_hi mode ref_hi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xselnarrowhip narrow_hi mode_b ref_hi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xseldrifthin drift_hi mode_b ref_hi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xseldrifthip drift_hi mode ref_hi vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference hold, 0.8 pF
xcreflo ref_lo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcrefhi ref_hi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cwire_ref_lo ref_lo vss 5f
cwire_ref_hi ref_hi vss 5f
cwire_vrep vrep vss 8f

* clock delay chain
* the long-channel stages set the gaps of the sampling window
xclk1p clk1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk1n clk1 clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk2p clk2 clk1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2n clk2 clk1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk3p clk3 clk2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk3n clk3 clk2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk4p clk4 clk3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk4n clk4 clk3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk5p clk5 clk4 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk5n clk5 clk4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk6p clk6 clk5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk6n clk6 clk5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk7p clk7 clk6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk7n clk7 clk6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xclk8p clk8 clk7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk8n clk8 clk7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cwire_clk clk vss 3f
cwire_clk4 clk4 vss 8f
cwire_clk5 clk5 vss 8f

* sampling window
* sample falls with clk but rises only after clk8. The latches fire on clk4 and clk5 and
* are reset before the switches close, so their kickback stays on the floating nodes.
xsamplep1 sample_x clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplep2 sample clk8 sample_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplen1 sample clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsamplen2 sample clk8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsamplebp sample_b sample vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplebn sample_b sample vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_sample sample vss 8f
cwire_sample_b sample_b vss 8f

* input sampling, lvt switches for the same reason as the tap select
xsamplovrepn vrep sample lo_vrep vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplovrepp vrep sample_b lo_vrep vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamplorefn ref_lo sample lo_ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamplorefp ref_lo sample_b lo_ref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamphivrepn vrep sample hi_vrep vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamphivrepp vrep sample_b hi_vrep vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsamphirefn ref_hi sample hi_ref vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsamphirefp ref_hi sample_b hi_ref vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 0.5 pF on each floating input keeps the latches' Miller kick below 1 mV
xcsamplovrep lo_vrep vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsamploref lo_ref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsamphivrep hi_vrep vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsamphiref hi_ref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* lower comparator, pmos input for 0.52 to 0.84 V
xlotail lo_tail clk5 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 32 um2 of lvt for 1.9 mV offset sigma
xloina lo_da lo_vrep lo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xloinb lo_db lo_ref lo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xlopa lo_oa lo_ob lo_da vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlopb lo_ob lo_oa lo_db vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlona lo_oa lo_ob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlonb lo_ob lo_oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloresetoa lo_oa clk5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloresetob lo_ob clk5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloresetda lo_da clk5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xloresetdb lo_db clk5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* lower hold latch
* equal buffers, so the comparator sees the same load whatever state is held
xlobufap lo_set_n lo_oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlobufan lo_set_n lo_oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlobufbp lo_reset_n lo_ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xlobufbn lo_reset_n lo_ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlosetp1 lo_q lo_set_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlosetp2 lo_q lo_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlosetn1 lo_q lo_set_n lo_set_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlosetn2 lo_set_x lo_qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloresetp1 lo_qb lo_reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloresetp2 lo_qb lo_q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloresetn1 lo_qb lo_reset_n lo_reset_x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloresetn2 lo_reset_x lo_q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlooutp lo lo_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xlooutn lo lo_qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
cwire_lo lo vss 5f

* upper comparator, nmos input for 0.91 to 1.26 V
xhitail hi_tail clk4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 8 um2 of lvt for 1.9 mV offset sigma
xhiina hi_da hi_vrep hi_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhiinb hi_db hi_ref hi_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhina hi_oa hi_ob hi_da vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhinb hi_ob hi_oa hi_db vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhipa hi_oa hi_ob vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhipb hi_ob hi_oa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhiresetoa hi_oa clk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhiresetob hi_ob clk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhiresetda hi_da clk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhiresetdb hi_db clk4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* upper hold latch
xhibufap hi_set hi_oa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhibufan hi_set hi_oa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhibufbp hi_reset hi_ob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhibufbn hi_reset hi_ob vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhisetp1 hi_set_x hi_set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhisetp2 hi_qb hi_q hi_set_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhisetn1 hi_qb hi_set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhisetn2 hi_qb hi_q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhiresetp1 hi_reset_x hi_reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhiresetp2 hi_q hi_qb hi_reset_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhiresetn1 hi_q hi_reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhiresetn2 hi_q hi_qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xhioutp hi hi_qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xhioutn hi hi_qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
cwire_hi hi vss 5f

.ends window_comparator
