.subckt charge_pump up upb dn dnb code4 code3 code2 code1 code0 preset vmid ibias vctrl vrep vdd vss

* control inverters
xcinvp0 codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcinvn0 codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcinvp1 codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcinvn1 codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcinvp2 codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcinvn2 codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcinvp3 codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcinvn3 codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcinvp4 codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcinvn4 codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpinvp presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinvn presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input mirror, resistor-biased wide-swing cascode
* 60 um sets about 0.2 V across the bottom devices, scaling with vdd like ibias
xrn ibias vbn vss sky130_fd_pr__res_high_po w=1 l=60
* cascode, same density as the array at code 16
xncref vbn ibias sref vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
* six units, 1.67 uA each
xnbref sref vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48

* up reference, four units into the pmos wide-swing diode
xpbref spref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.4 ps=66.4
xpcref vbp vcp spref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 91 um gives the pmos bottom devices about 0.2 V
xrp vbp vcp vss sky130_fd_pr__res_high_po w=1 l=91
xncuref vcp ibias suref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xnburef suref vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32

* binary current arrays, gates switched by code
* the up gates need the nmos half too, since vbp sits near one pmos threshold at ss and -40 C
xdnon0 gdn0 code0 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff0 gdn0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon0 gup0 codeb0 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn0 gup0 code0 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff0 gup0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0 sdn gdn0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup0 sup gup0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdnon1 gdn1 code1 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff1 gdn1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon1 gup1 codeb1 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn1 gup1 code1 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff1 gup1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two separate units, because one nfet of w=4 l=1 falls in a kit bin with a negative dsub
xdn1_0 sdn gdn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn1_1 sdn gdn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup1 sup gup1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xdnon2 gdn2 code2 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff2 gdn2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon2 gup2 codeb2 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn2 gup2 code2 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff2 gup2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn2 sdn gdn2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xup2 sup gup2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.4 ps=66.4
xdnon3 gdn3 code3 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff3 gdn3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon3 gup3 codeb3 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn3 gup3 code3 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff3 gup3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn3 sdn gdn3 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=8 ad=4.64 as=4.64 pd=36.64 ps=36.64
xup3 sup gup3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.8 ps=132.8
xdnon4 gdn4 code4 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff4 gdn4 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon4 gup4 codeb4 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn4 gup4 code4 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff4 gup4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn4 sdn gdn4 vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xup4 sup gup4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.12 as=37.12 pd=265.6 ps=265.6
* cascodes sized for code 16, matching the reference density
xdncasc nsrc ibias sdn vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xupcasc psrc vcp sup vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.3 ps=137.3

* steering switches
* standard threshold to keep leakage low at 105 C when vrep has slewed away
xupout vctrl upb psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupdump vrep up psrc vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnout vctrl dn nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdndump vrep dnb nsrc vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer input select
* long channels keep the off-state leakage from vmid into vctrl low
xselctrln bufin presetb vctrl vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselctrlp bufin preset vctrl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselmidn bufin preset vmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselmidp bufin presetb vmid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffer, nmos half
xbntail bntail vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
* tail doubled during preset to slew the 20 pF filter
xbnboost bnboost vbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 ad=3.48 as=3.48 pd=27.48 ps=27.48
xbnboostsw bntail preset bnboost vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbnina bnmir bufin bntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbninb vrep vrep bntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnloada bnmir bnmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbnloadb vrep bnmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* buffer, pmos half
xbptail bptail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=13.92 as=13.92 pd=99.6 ps=99.6
xbpboost bpboost vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=13.92 as=13.92 pd=99.6 ps=99.6
xbpboostsw bptail presetb bpboost vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpina bpmir bufin bptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbpinb vrep vrep bptail vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xbploada bpmir bpmir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbploadb vrep bpmir vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 pF keeps the vrep sag near 0.1 V over a 20 ns one-sided pulse
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* preset switch
xpresetn vctrl preset vrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpresetp vctrl presetb vrep vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* wire
cwire_vbn vbn vss 10f
cwire_vbp vbp vss 10f
cwire_vcp vcp vss 10f
cwire_ibias ibias vss 10f
cwire_psrc psrc vss 5f
cwire_nsrc nsrc vss 5f
cwire_vrep vrep vss 20f
cwire_bufin bufin vss 5f
.ends charge_pump
