.subckt receiver inp inn out vdd vss

* bias branch
* three times the output branch, to balance the inp and inn common-mode paths
xm1 vbias inp sp vdd sky130_fd_pr__pfet_01v8_lvt w=324 l=0.35 nf=36 ad=47 as=49.6 pd=334.4 ps=353
xm3 vbias inp sn vss sky130_fd_pr__nfet_01v8_lvt w=54 l=0.35 nf=6 ad=7.83 as=10.4 pd=55.74 ps=74.32

* output branch
* wide lvt pmos at minimum length, for headroom at 1.71 v and -40 c
xm2 amp inn sp vdd sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 nf=12 ad=15.7 as=18.3 pd=111.5 ps=130.1
* a sixth of the pmos width, holding vbias near 0.85 v
xm4 amp inn sn vss sky130_fd_pr__nfet_01v8_lvt w=18 l=0.35 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16

* self-biased tails
* small tails, so vbias stays inside both pairs' saturation range
xm5 sp vbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.1 l=0.35 ad=2.06 as=2.06 pd=14.78 ps=14.78
xm6 sn vbias vss vss sky130_fd_pr__nfet_01v8 w=10.7 l=0.5 ad=3.1 as=3.1 pd=21.98 ps=21.98
cwire_vbias vbias vss 1f
cwire_amp amp vss 1f

* inverters
* minimum first stage, to keep the load on amp small
xi1p outb amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi1n outb amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* sized for 50 ff and three clock inputs
xi2p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xi2n out outb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwire_out out vss 2f

.ends
