* up and dn as a tri-state pfd drives them, on the second of two reference edges, with the
* reset width, an extra dn width and the detector gain set by parameters
.param vdd=1.8 toff=0 reset=190p skew=0 gain=1 level={vdd}
vsup vdd 0 {vdd}
vpfd vdd_pfd 0 {vdd}
rpfd vdd_pfd 0 10k
vup up 0 pwl(0 0
+ 5.2n 0 5.22n {level} {5.2n+max(0,gain*toff)+reset} {level} {5.22n+max(0,gain*toff)+reset} 0
+ 25.2n 0 25.22n {level} {25.2n+max(0,gain*toff)+reset} {level} {25.22n+max(0,gain*toff)+reset} 0)
vdn dn 0 pwl(0 0
+ {5.2n+gain*toff} 0 {5.22n+gain*toff} {level}
+ {5.2n+max(0,gain*toff)+reset+skew} {level} {5.22n+max(0,gain*toff)+reset+skew} 0
+ {25.2n+gain*toff} 0 {25.22n+gain*toff} {level}
+ {25.2n+max(0,gain*toff)+reset+skew} {level} {25.22n+max(0,gain*toff)+reset+skew} 0)
