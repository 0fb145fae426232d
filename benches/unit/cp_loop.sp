* zq_cp replica loop: stability. out steps 0.35 -> 0.45 V at 2 ns and back at 12 ns
* (20 ps edges) while the pump runs (up = dn = 0, both currents through dum held
* at out). Figures: the swing of g over the last 2 ns of each half (settled when
* small), g's overshoot past its final value after the step (mV).
Vd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Vo o 0 pwl(0 0.35 2n 0.35 2.02n 0.45 12n 0.45 12.02n 0.35)
Xc vdd 0 0 vdd 0 vdd o o vdd nb pb zq_cp
.nodeset v(nb)=0.37 v(pb)=0.3
.control
tran 2p 22n 0 5p
let g = v(xc.g)
meas tran gfin1 avg g from=10n to=12n
meas tran gmax1 max g from=2n to=12n
meas tran gmin1 min g from=2n to=12n
meas tran gpp1 pp g from=10n to=12n
meas tran gpp2 pp g from=20n to=22n
let gpp_settled_mv = 1000*(gpp1+gpp2)/2
let gswing_mv = 1000*(gmax1-gmin1)
print gpp_settled_mv gswing_mv
meas tran t90 when g=gfin1 cross=1 td=2n
print t90
rusage all
.endc
