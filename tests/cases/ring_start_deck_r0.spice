* stand-in for the ring and its enable: r0 is a square wave that starts after a delay set
* by the latched state, so the deck's worst start time has a known answer
* level and pulsed are the deck's own parameters, swept by its control block
.param vdd=1.8 level=1 pulsed=0 release=5n
.param late=30n early=20n period=2n swing=1
vsupply vdd 0 {vdd}
ven en 0 pwl(0 {(1 - pulsed) * vdd} {release} {(1 - pulsed) * vdd} {release + 100p} {vdd})
vr0 r0 0 pulse(0 {swing * vdd} {level * late + (1 - level) * early} 50p 50p {period / 2 - 50p} {period})
.save v(vdd) v(en) v(r0)
