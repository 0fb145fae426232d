* S1, start: the slow delay loop from power-up at tt, every node at 0 V.
* vdd ramps from 0 to its level in 100 ns; zq_bias starts by itself (nb);
* zq_tia and zq_oscan with a static zq_mixer (LO high, RF at vdd/2: its
* resistors load the TIA's inputs as in operation); vrep drives the vcan
* inputs of two idle k=4 zq_dcell (the replica's load).  The ring, replica
* and mixer in operation are a table (a bench may use controlled sources,
* a cell may not): the mixer's mean differential current against vrep at
* tt, band 5, from benches/unit/replica_loop_rf.sp (vrep - vcan0 = -0.36,
* -0.1, -0.05, -0.00997, 0, +0.05, +0.1, +0.2 V: -127.5, -102.1, -48.5,
* +0.90, +12.09, +55.65, +78.96, +97.5 uA), flat past its ends; with
* vcan0 = 0.3693 V (the table below in absolute vrep).  At vrep = 0.009 V (-0.36 V) the replica is 1.36 T/4
* long, short of the mixer's next null at 3 T/4 (no alias), and its
* current still pulls vrep up.
* Figures: vrep at 0.1, 0.3, 1, 3, 10 and 20 us, its lowest and highest
* value after 50 ns, the first time after which it stays within 5 mV of its
* value at 20 us (t_settle_us), the TIA's output difference at 20 us.
Vdd vdds 0 pwl(0 0 100n {vdd})
* the supply through 10 ohm onto 10 pF (a rail with its decoupling)
Rsup vdds vdd 10
Cdec vdd 0 10p
Xb vdd 0 vdd nb pb zq_bias
Erf rf 0 vdd 0 0.5
Xm vdd 0 rf rf ip in 0 zq_mixer
Bmp 0 ip I = 0.5e-6*pwl(v(vrep), 0.00930, -127.5, 0.26930, -102.1, 0.31930, -48.5, 0.35933, 0.9, 0.36930, 12.09, 0.41930, 55.65, 0.46930, 78.96, 0.56930, 97.5)
Bmn in 0 I = 0.5e-6*pwl(v(vrep), 0.00930, -127.5, 0.26930, -102.1, 0.31930, -48.5, 0.35933, 0.9, 0.36930, 12.09, 0.41930, 55.65, 0.46930, 78.96, 0.56930, 97.5)
Xt vdd 0 ip in op on nb zq_tia
Xo vdd 0 op on ip in nb vrep zq_oscan
Xr1 vdd 0 vdd 0 r1p r1n nb nb vrep 0 0 0 0 0 zq_dcell k=4
Xr2 vdd 0 r1p r1n r2p r2n nb nb vrep 0 0 0 0 0 zq_dcell k=4
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_ip ip 0 {cwire}
Cw_in in 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
Cw_vrep vrep 0 {cwire}
Cw_r1p r1p 0 {cwire}
Cw_r1n r1n 0 {cwire}
Cw_r2p r2p 0 {cwire}
Cw_r2n r2n 0 {cwire}
.option method=gear rshunt=1e12
.control
tran 0.1n 20u 0 5n uic
let vdiff = v(op) - v(on)
meas tran vrep_0p1us find v(vrep) at=0.1u
meas tran vrep_0p3us find v(vrep) at=0.3u
meas tran vrep_1us find v(vrep) at=1u
meas tran vrep_3us find v(vrep) at=3u
meas tran vrep_10us find v(vrep) at=10u
meas tran vrep_20us find v(vrep) at=20u
meas tran vrep_min min v(vrep) from=50n to=20u
meas tran vrep_max max v(vrep) from=50n to=20u
meas tran nb_20us find v(nb) at=20u
meas tran vd_20us find vdiff at=20u
let vd_mv = vd_20us*1000
let dev = abs(v(vrep) - vrep_20us)
meas tran t_out when dev=0.005 fall=last
let t_settle_us = t_out*1e6
print vrep_0p1us vrep_0p3us vrep_1us vrep_3us vrep_10us vrep_20us vrep_min vrep_max nb_20us vd_mv t_settle_us
wrdata start.txt v(vrep) v(nb) vdiff
rusage all
.endc
