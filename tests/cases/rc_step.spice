rc step for the ngspice session
vstep in 0 pulse(0 1 1n 10p 10p 20n 40n)
rseries in out 1k
cshunt out 0 1p
.end
