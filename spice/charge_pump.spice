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
* nmos units are 4/2 um, which the up and down match needs; the pmos units are 8/2 um
xnbref sref vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48

* up reference, four units into the pmos wide-swing diode
xpbref spref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.4 ps=66.4
xpcref vbp vcp spref vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
* 91 um gives the pmos bottom devices about 0.2 V
xrp vbp vcp vss sky130_fd_pr__res_high_po w=1 l=91
xncuref vcp ibias suref vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=18.32 ps=18.32
xnburef suref vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* binary current arrays, gates switched by code
* the up gates need the nmos half too, since vbp sits near one pmos threshold at ss and -40 C
xdnon0 gdn0 code0 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff0 gdn0 codeb0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon0 gup0 codeb0 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn0 gup0 code0 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff0 gup0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0 sdn gdn0 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup0 sup gup0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
xdnon1 gdn1 code1 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff1 gdn1 codeb1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon1 gup1 codeb1 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn1 gup1 code1 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff1 gup1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two separate units, because one nfet of twice the width fell in a kit bin with a negative dsub
xdn1_0 sdn gdn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn1_1 sdn gdn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup1 sup gup1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.2 ps=33.2
xdnon2 gdn2 code2 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff2 gdn2 codeb2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon2 gup2 codeb2 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn2 gup2 code2 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff2 gup2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn2 sdn gdn2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xup2 sup gup2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4 ad=9.28 as=9.28 pd=66.4 ps=66.4
xdnon3 gdn3 code3 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff3 gdn3 codeb3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon3 gup3 codeb3 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn3 gup3 code3 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff3 gup3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn3 sdn gdn3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xup3 sup gup3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=8 ad=18.56 as=18.56 pd=132.8 ps=132.8
xdnon4 gdn4 code4 vbn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnoff4 gdn4 codeb4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupon4 gup4 codeb4 vbp vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xuponn4 gup4 code4 vbp vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupoff4 gup4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn4 sdn gdn4 vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xup4 sup gup4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.12 as=37.12 pd=265.6 ps=265.6
* cascodes sized for code 16, matching the reference density, drains on the inner stripes
xdncasc nsrc ibias sdn vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22
xupcasc psrc vcp sup vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22

* switch drivers, one buffer per gate
* Each window opens and closes on the same edge of two equal buffers, so the pfd's edge
* shapes and the switch thresholds drop out of the up and down widths.
xupdrvp1 up1 up vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xupdrvn1 up1 up vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupdrvp2 upsw up1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xupdrvn2 upsw up1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupbdrvp1 upb1 upb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xupbdrvn1 upb1 upb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xupbdrvp2 upbsw upb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xupbdrvn2 upbsw upb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdndrvp1 dn1 dn vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdndrvn1 dn1 dn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdndrvp2 dnsw dn1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdndrvn2 dnsw dn1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnbdrvp1 dnb1 dnb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdnbdrvn1 dnb1 dnb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdnbdrvp2 dnbsw dnb1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdnbdrvn2 dnbsw dnb1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak cross-coupled pairs pull each true and complement gate together, so both halves of a
* transmission gate switch at once and the share each carries no longer sets the window
xupxcp1 upbsw upsw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupxcn1 upbsw upsw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xupxcp2 upsw upbsw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupxcn2 upsw upbsw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnxcp1 dnbsw dnsw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnxcn1 dnbsw dnsw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdnxcp2 dnsw dnbsw vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnxcn2 dnsw dnbsw vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* steering switches, transmission gates
* Up and down pairs are the same circuit on the same signals, and one half of each gate
* conducts well at either end of the control range. Standard threshold keeps leakage low
* at 105 C when vrep has slewed away. Each pair shares its source diffusion.
xupoutp vctrl upbsw psrc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupoutn vctrl upsw psrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xupdumpp vrep upsw psrc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupdumpn vrep upbsw psrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xdnoutp vctrl dnbsw nsrc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnoutn vctrl dnsw nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29
xdndumpp vrep dnsw nsrc vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdndumpn vrep dnbsw nsrc vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29

* half-size dummies on the complementary gates cancel each gate's edge kick on vctrl and
* vrep, which psrc and nsrc otherwise share at the switching instant (10 to 15 ps of opposite
* signs at the two ends of the control range); the vrep side keeps the driver loads equal
xupoutdp vctrl upsw vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupoutdn vctrl upbsw vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupdumpdp vrep upbsw vrep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xupdumpdn vrep upsw vrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnoutdp vctrl dnsw vctrl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdnoutdn vctrl dnbsw vctrl vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdndumpdp vrep dnbsw vrep vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdndumpdn vrep dnsw vrep vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* buffer input select
* long channels keep the off-state leakage from vmid into vctrl low
xselctrln bufin presetb vctrl vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselctrlp bufin preset vctrl vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselmidn bufin preset vmid vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xselmidp bufin presetb vmid vdd sky130_fd_pr__pfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffer, folded cascode with both input pairs
* The cascoded branches hold vrep within about 1.5 mV of vctrl in lock over the whole
* control range, where the two plain halves left up to 10 mV at the ends. What remains is
* mostly the dump currents' difference over the input pairs' gm, hence the wide tails.
* Its current sources and cascodes are units of the pump arrays on the same bias lines.
xbntail bntail vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
* twelve-unit tails, doubled during preset to slew the 20 pF filter
xbnboost bnboost vbn vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 nf=12 ad=6.96 as=6.96 pd=54.96 ps=54.96
xbnboostsw bntail preset bnboost vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbptail bptail vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96
xbpboost bpboost vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=12 ad=27.84 as=27.84 pd=198.96 ps=198.96
xbpboostsw bptail presetb bpboost vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pairs
xbnina bntopa bufin bntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xbninb bntopb vrep bntail vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xbpina bpbota bufin bptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xbpinb bpbotb vrep bptail vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16

* top sources and cascodes, sixteen units each
xbtopa bntopa vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28
xbtopb bntopb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=2 nf=16 ad=37.12 as=37.12 pd=265.28 ps=265.28
xbtcasa bmir vcp bntopa vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xbtcasb vrep vcp bntopb vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=2 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28

* top sources doubled during preset, with the tails, so the buffer sources as much as it sinks
xbtopboosta bntopab vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xbtopboostb bntopbb vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xbtopboostswa bntopa presetb bntopab vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbtopboostswb bntopb presetb bntopbb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom wide-swing mirror, diode side on bmir
xbbota bpbota bmir vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xbbotb bpbotb bmir vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xbbcasa bmir ibias bpbota vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
xbbcasb vrep ibias bpbotb vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=73.28 ps=73.28
* 5 pF keeps the vrep sag near 0.1 V over a 20 ns one-sided pulse
xcrep vrep vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* preset switch
xpresetn vctrl preset vrep vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6
xpresetp vctrl presetb vrep vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6

* up reference start-up
* The four reference units alone take vbp and vcp down about half a microsecond after vbn,
* as the lines carry about 1,250 um2 (at code 16) and 420 um2 of pmos gate, and the buffer
* meanwhile pulls vrep to ground. Two pulls take both lines down as soon as vbn rises.
* one and a half pmos units against one nmos unit, so kick rises once the copy carries two
* thirds of its final current, and sits near vdd in use with both pulls at least 0.3 V off
xkicksense kick vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xkicksink kick vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt, to pull with vbp near one threshold at ss and -40 C; the vcp pull is half the size
xkickbp vss kick vbp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkickcp vss kick vcp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire
cwire_vbn vbn vss 10f
cwire_vbp vbp vss 10f
cwire_vcp vcp vss 10f
cwire_ibias ibias vss 10f
cwire_kick kick vss 2f
cwire_psrc psrc vss 5f
cwire_nsrc nsrc vss 5f
cwire_vrep vrep vss 20f
cwire_bufin bufin vss 5f
cwire_bntopa bntopa vss 5f
cwire_bntopb bntopb vss 5f
cwire_bpbota bpbota vss 5f
cwire_bpbotb bpbotb vss 5f
cwire_bmir bmir vss 5f
cwire_upsw upsw vss 2f
cwire_upbsw upbsw vss 2f
cwire_dnsw dnsw vss 2f
cwire_dnbsw dnbsw vss 2f
.ends charge_pump
