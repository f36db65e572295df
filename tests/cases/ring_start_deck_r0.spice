* stand-in for the ring and its enable: r0 is a square wave that starts after a delay set
* by the latched state, so the deck's worst start time has a known answer
* level, pulsed, running, tune and band are the deck's own parameters, swept by its control block
* the breaker trigger nodes of stages 0 and 1 pulse to peak0 and peak1 at vtune 0, and
* to 0.55 of that at 0.45 V
.param vdd=1.8 level=1 pulsed=0 release=5n running=0 tune=0.875 band=1
.param late=30n early=20n period=2n swing=1 peak0=0.3 peak1=0.2
vsupply vdd 0 {vdd}
ven en 0 pwl(0 {(1 - pulsed) * vdd} {release} {(1 - pulsed) * vdd} {release + 100p} {vdd})
vr0 r0 0 pulse(0 {swing * vdd} {level * late + (1 - level) * early} 50p 50p {period / 2 - 50p} {period})
.subckt stage_stand_in vss peak=0
vbothlow bothlow vss pulse(0 {peak * (1 - tune)} 12n 200p 200p 300p {period})
.ends
.subckt ring_stand_in vss
xstage0 vss stage_stand_in peak={peak0}
xstage1 vss stage_stand_in peak={peak1}
.ends
xring 0 ring_stand_in
.save v(vdd) v(en) v(r0) v(xring.xstage0.bothlow) v(xring.xstage1.bothlow)
