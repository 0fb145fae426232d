* zq_bias: unit current and gm at 0, 25, 105 C; start-up from a supply ramp; en=0 state.
* The units: an nmos_lvt L=40n nfin=2 at nb and a pmos_lvt L=40n nfin=2 at pb,
* drains at vdd/2; gm from a +-1 mV step of the NMOS unit's gate (Vt in series).
Vd vdd 0 {vdd}
Ve en 0 {vdd}
Xb vdd 0 en nb pb zq_bias
Vt nbt nb 0
Vdn dn 0 {vdd/2}
Nun dn nbt 0 0 nmos_lvt L=40n nfin=2
Vdp dp 0 {vdd/2}
Nup dp pb vdd vdd pmos_lvt L=40n nfin=2
* start-up copy: supply and en ramp together in 1 ns
Vr vr 0 pwl(0 0 1n {vdd})
Xb2 vr 0 vr nb2 pb2 zq_bias
Vdn2 dn2 0 {vdd/2}
Nun2 dn2 nb2 0 0 nmos_lvt L=40n nfin=2
* en = 0 copy
Xb3 vdd 0 0 nb3 pb3 zq_bias
.nodeset v(nb)=0.37 v(pb)=0.3 v(nb2)=0 v(pb2)=0
.control
op
let nb_v = v(nb)
let pb_v = v(pb)
let off_nb = v(nb3)
let off_pb = v(pb3)
print nb_v pb_v off_nb off_pb
tran 5p 6n
meas tran istart find i(Vdn2) at=6n
let start_ua = -istart*1e6
print start_ua
option temp=0
dc Vt -1m 1m 1m
let in0_ua = -i(Vdn)[1]*1e6
let ip0_ua = i(Vdp)[1]*1e6
let gm0_us = (i(Vdn)[0]-i(Vdn)[2])/2m*1e6
print in0_ua ip0_ua gm0_us
set g0 = "$&gm0_us"
option temp=25
dc Vt -1m 1m 1m
let in25_ua = -i(Vdn)[1]*1e6
let ip25_ua = i(Vdp)[1]*1e6
let gm25_us = (i(Vdn)[0]-i(Vdn)[2])/2m*1e6
print in25_ua ip25_ua gm25_us
set g25 = "$&gm25_us"
option temp=105
dc Vt -1m 1m 1m
let in105_ua = -i(Vdn)[1]*1e6
let ip105_ua = i(Vdp)[1]*1e6
let gm105_us = (i(Vdn)[0]-i(Vdn)[2])/2m*1e6
print in105_ua ip105_ua gm105_us
set g105 = "$&gm105_us"
let ga = $g0
let gb = $g25
let gc = $g105
let hi = (ga+gb+abs(ga-gb))/2
let gmmax = (hi+gc+abs(hi-gc))/2
let lo = (ga+gb-abs(ga-gb))/2
let gmmin = (lo+gc-abs(lo-gc))/2
let gm_spread_pct = 100*(gmmax-gmmin)/gmmin
print gm_spread_pct
rusage all
.endc
