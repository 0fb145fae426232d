* S1 and T5, start: the slow delay loop from power-up, every node at 0 V.
* vdd ramps from 0 to its level in 100 ns; zq_bias starts by itself (nb),
* zq_vcref in hold (as during start and band search) gives vcan0;
* zq_tia and zq_oscan with a static zq_mixer (LO high, RF at vdd/2: its
* resistors load the TIA's inputs as in operation); vrep drives the vcan
* inputs of two idle k=4 zq_dcell (the replica's load).  The ring, replica
* and mixer in operation are a table (a bench may use controlled sources,
* a cell may not): the mixer's mean differential current against
* vrep - vcan0 in the corner's 4.0 GHz band (tt band 5, ss band 2, ff band 10),
* from the path bench's ring runs (benches/path.py's Ring, RF runs at
* vrep - vcan0 = -0.36, -0.1, -0.05, -0.02, -0.01, 0, +0.05, +0.1, +0.2 V,
* run on 2026-12-22 with the buffered zq_vcref), flat past its ends.  At
* vrep - vcan0 = -0.36 V the replica is about 1.35 T/4 long, short of the
* mixer's next null at 3 T/4 (no alias), and its current pulls vrep up.
* Figures: vrep - vcan0 at 0.3, 1, 3, 10, 30 and 80 us (mV), its lowest and
* highest value after 50 ns, the first time after which it stays within
* 5 mV (t_settle_us) and within 0.1 mV (t_fine_us) of its value at 80 us,
* the TIA's output difference at 80 us.
Vdd vdds 0 pwl(0 0 100n {vdd})
* the supply through 10 ohm onto 10 pF (a rail with its decoupling)
Rsup vdds vdd 10
Cdec vdd 0 10p
Xb vdd 0 vdd nb pb zq_bias
Xvcr nb vdd vcan0 0 vdd zq_vcref
Erf rf 0 vdd 0 0.5
Xm vdd 0 rf rf ip in 0 zq_mixer
Bmp 0 ip I = 0.5e-6*(vdd < 0.69 ? pwl(v(vrep)-v(vcan0), -0.400, -193.92, -0.360, -193.92, -0.100, -151.49, -0.050, -76.69, -0.020, -29.22, -0.010, -15.02, +0.000, -2.07, +0.050, 44.88, +0.100, 69.44, +0.200, 91.54) : (vdd > 0.72 ? pwl(v(vrep)-v(vcan0), -0.400, -234.15, -0.360, -234.15, -0.100, -181.99, -0.050, -72.10, -0.020, 10.39, -0.010, 37.37, +0.000, 63.44, +0.050, 172.17, +0.100, 236.52, +0.200, 286.00) : pwl(v(vrep)-v(vcan0), -0.400, -232.88, -0.360, -232.88, -0.100, -187.07, -0.050, -89.77, -0.020, -19.82, -0.010, 2.31, +0.000, 23.33, +0.050, 105.75, +0.100, 150.12, +0.200, 184.95)))
Bmn in 0 I = 0.5e-6*(vdd < 0.69 ? pwl(v(vrep)-v(vcan0), -0.400, -193.92, -0.360, -193.92, -0.100, -151.49, -0.050, -76.69, -0.020, -29.22, -0.010, -15.02, +0.000, -2.07, +0.050, 44.88, +0.100, 69.44, +0.200, 91.54) : (vdd > 0.72 ? pwl(v(vrep)-v(vcan0), -0.400, -234.15, -0.360, -234.15, -0.100, -181.99, -0.050, -72.10, -0.020, 10.39, -0.010, 37.37, +0.000, 63.44, +0.050, 172.17, +0.100, 236.52, +0.200, 286.00) : pwl(v(vrep)-v(vcan0), -0.400, -232.88, -0.360, -232.88, -0.100, -187.07, -0.050, -89.77, -0.020, -19.82, -0.010, 2.31, +0.000, 23.33, +0.050, 105.75, +0.100, 150.12, +0.200, 184.95)))
Xt vdd 0 ip in op on nb zq_tia
Xo vdd 0 op on ip in nb vrep vcan0 zq_oscan
Xr1 vdd 0 vdd 0 r1p r1n nb nb vrep 0 0 0 0 0 zq_dcell k=4
Xr2 vdd 0 r1p r1n r2p r2n nb nb vrep 0 0 0 0 0 zq_dcell k=4
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_ip ip 0 {cwire}
Cw_in in 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
Cw_vrep vrep 0 {cwire}
Cw_vcan0 vcan0 0 {cwire}
Cw_r1p r1p 0 {cwire}
Cw_r1n r1n 0 {cwire}
Cw_r2p r2p 0 {cwire}
Cw_r2n r2n 0 {cwire}
.option method=gear rshunt=1e12
.control
tran 0.1n 80u 0 20n uic
let vdiff = v(op) - v(on)
let vrel = v(vrep) - v(vcan0)
meas tran r_0p3 find vrel at=0.3u
meas tran r_1 find vrel at=1u
meas tran r_3 find vrel at=3u
meas tran r_10 find vrel at=10u
meas tran r_30 find vrel at=30u
meas tran r_80 find vrel at=80u
meas tran r_min min vrel from=50n to=80u
meas tran r_max max vrel from=50n to=80u
meas tran vd_80us find vdiff at=80u
let vrel_0p3us_mv = r_0p3*1000
let vrel_1us_mv = r_1*1000
let vrel_3us_mv = r_3*1000
let vrel_10us_mv = r_10*1000
let vrel_30us_mv = r_30*1000
let vrel_80us_mv = r_80*1000
let vrel_min_mv = r_min*1000
let vrel_max_mv = r_max*1000
let vd_mv = vd_80us*1000
let dev = abs(vrel - r_80)
* the last time it is farther than 5 mV (0.1 mV) from its end value; 0 if never
let t_settle_us = vecmax(time*(dev gt 0.005))*1e6
let t_fine_us = vecmax(time*(dev gt 0.0001))*1e6
print vrel_0p3us_mv vrel_1us_mv vrel_3us_mv vrel_10us_mv vrel_30us_mv vrel_80us_mv vrel_min_mv vrel_max_mv vd_mv t_settle_us t_fine_us
rusage all
.endc
