* receiver output as a 50 MHz pulse whose high time sets the duty cycle, rising 550 ps after
* the differential input crosses zero, with fixed levels on the amplifier's inner nodes
.param vdd=1.8 high=10.1n level={vdd}
.subckt receiver_stand_in inp inn out vdd vss
vout out vss pulse(0 {level} 0.5n 100p 100p {high} 20n)
vsp sp vss 1.2
vbias vbias vss 0.85
vsn sn vss 0.3
.ends
vcm cm0 0 0.9
vstep cm cm0 0
vsrcp inp cm sin(0 0.2 50meg)
vsrcn inn cm sin(0 -0.2 50meg)
vdd vdd 0 {vdd}
rload vdd 0 6k
xdut inp inn out vdd 0 receiver_stand_in
