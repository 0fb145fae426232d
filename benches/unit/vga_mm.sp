* zq_vga under mismatch (mmsig = 15 mV): twenty-four copies, each with its own
* zq_bias (whose unit current itself spreads with mismatch), at code 32,
* vcan0 = 0.37 V, the ring-rate clock at 4 GHz (ckp / ckn, full swing).
* Every instance draws its own offsets (fixed seed, benches/zq.py).
*  - vo's DC: vo - vcan0 at the .op, where zq_vga's DC servo (an integrator,
*    infinite gain at DC) holds vo; off_sigma_mv, off_max_mv, off_mean_mv.
*    The .op sees the reference stopped (no clock), so it gives the servo's
*    equilibrium, not the gain.
*  - the servo's load: vo - (its .op value) over 110-120 ns, after the
*    reference has started and before the servo (a loop of about 100 kHz)
*    has moved (open_sigma_mv, open_max_mv: the offset the servo takes
*    out, its own included).
*  - G of each copy from +-1 mV of input over 120-130 ns at vo (g_mean,
*    g_sigma_pct, g_min, g_max).
*  The enable step with mismatch is benches/unit/vga_en.sp's.
.param mmsig=15m
.param fck=4g
Vdd vdd 0 {vdd}
Vc0 vc0 0 0.37
Vcm cm 0 {vdd/2}
Bd vd 0 V = time < 120n ? 0 : time < 125n ? 1m : time < 130n ? -1m : 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Ven en 0 {vdd}
Vg5 g5 0 {vdd}
Vckp ckp 0 pulse(0 {vdd} 0 {0.0625/fck} {0.0625/fck} {0.4375/fck} {1/fck})
Vckn ckn 0 pulse({vdd} 0 0 {0.0625/fck} {0.0625/fck} {0.4375/fck} {1/fck})
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
Xb0 vdd 0 vdd nb0 pb0 zq_bias
Xv0 vdd 0 inp inn vcan0 vc0 0 0 0 0 0 g5 en nb0 ckp ckn zq_vga
Cl0 vcan0 0 40f
Cw_nb0 nb0 0 {cwire}
Cw_pb0 pb0 0 {cwire}
Cw_vcan0 vcan0 0 {cwire}
Xb1 vdd 0 vdd nb1 pb1 zq_bias
Xv1 vdd 0 inp inn vcan1 vc0 0 0 0 0 0 g5 en nb1 ckp ckn zq_vga
Cl1 vcan1 0 40f
Cw_nb1 nb1 0 {cwire}
Cw_pb1 pb1 0 {cwire}
Cw_vcan1 vcan1 0 {cwire}
Xb2 vdd 0 vdd nb2 pb2 zq_bias
Xv2 vdd 0 inp inn vcan2 vc0 0 0 0 0 0 g5 en nb2 ckp ckn zq_vga
Cl2 vcan2 0 40f
Cw_nb2 nb2 0 {cwire}
Cw_pb2 pb2 0 {cwire}
Cw_vcan2 vcan2 0 {cwire}
Xb3 vdd 0 vdd nb3 pb3 zq_bias
Xv3 vdd 0 inp inn vcan3 vc0 0 0 0 0 0 g5 en nb3 ckp ckn zq_vga
Cl3 vcan3 0 40f
Cw_nb3 nb3 0 {cwire}
Cw_pb3 pb3 0 {cwire}
Cw_vcan3 vcan3 0 {cwire}
Xb4 vdd 0 vdd nb4 pb4 zq_bias
Xv4 vdd 0 inp inn vcan4 vc0 0 0 0 0 0 g5 en nb4 ckp ckn zq_vga
Cl4 vcan4 0 40f
Cw_nb4 nb4 0 {cwire}
Cw_pb4 pb4 0 {cwire}
Cw_vcan4 vcan4 0 {cwire}
Xb5 vdd 0 vdd nb5 pb5 zq_bias
Xv5 vdd 0 inp inn vcan5 vc0 0 0 0 0 0 g5 en nb5 ckp ckn zq_vga
Cl5 vcan5 0 40f
Cw_nb5 nb5 0 {cwire}
Cw_pb5 pb5 0 {cwire}
Cw_vcan5 vcan5 0 {cwire}
Xb6 vdd 0 vdd nb6 pb6 zq_bias
Xv6 vdd 0 inp inn vcan6 vc0 0 0 0 0 0 g5 en nb6 ckp ckn zq_vga
Cl6 vcan6 0 40f
Cw_nb6 nb6 0 {cwire}
Cw_pb6 pb6 0 {cwire}
Cw_vcan6 vcan6 0 {cwire}
Xb7 vdd 0 vdd nb7 pb7 zq_bias
Xv7 vdd 0 inp inn vcan7 vc0 0 0 0 0 0 g5 en nb7 ckp ckn zq_vga
Cl7 vcan7 0 40f
Cw_nb7 nb7 0 {cwire}
Cw_pb7 pb7 0 {cwire}
Cw_vcan7 vcan7 0 {cwire}
Xb8 vdd 0 vdd nb8 pb8 zq_bias
Xv8 vdd 0 inp inn vcan8 vc0 0 0 0 0 0 g5 en nb8 ckp ckn zq_vga
Cl8 vcan8 0 40f
Cw_nb8 nb8 0 {cwire}
Cw_pb8 pb8 0 {cwire}
Cw_vcan8 vcan8 0 {cwire}
Xb9 vdd 0 vdd nb9 pb9 zq_bias
Xv9 vdd 0 inp inn vcan9 vc0 0 0 0 0 0 g5 en nb9 ckp ckn zq_vga
Cl9 vcan9 0 40f
Cw_nb9 nb9 0 {cwire}
Cw_pb9 pb9 0 {cwire}
Cw_vcan9 vcan9 0 {cwire}
Xb10 vdd 0 vdd nb10 pb10 zq_bias
Xv10 vdd 0 inp inn vcan10 vc0 0 0 0 0 0 g5 en nb10 ckp ckn zq_vga
Cl10 vcan10 0 40f
Cw_nb10 nb10 0 {cwire}
Cw_pb10 pb10 0 {cwire}
Cw_vcan10 vcan10 0 {cwire}
Xb11 vdd 0 vdd nb11 pb11 zq_bias
Xv11 vdd 0 inp inn vcan11 vc0 0 0 0 0 0 g5 en nb11 ckp ckn zq_vga
Cl11 vcan11 0 40f
Cw_nb11 nb11 0 {cwire}
Cw_pb11 pb11 0 {cwire}
Cw_vcan11 vcan11 0 {cwire}
Xb12 vdd 0 vdd nb12 pb12 zq_bias
Xv12 vdd 0 inp inn vcan12 vc0 0 0 0 0 0 g5 en nb12 ckp ckn zq_vga
Cl12 vcan12 0 40f
Cw_nb12 nb12 0 {cwire}
Cw_pb12 pb12 0 {cwire}
Cw_vcan12 vcan12 0 {cwire}
Xb13 vdd 0 vdd nb13 pb13 zq_bias
Xv13 vdd 0 inp inn vcan13 vc0 0 0 0 0 0 g5 en nb13 ckp ckn zq_vga
Cl13 vcan13 0 40f
Cw_nb13 nb13 0 {cwire}
Cw_pb13 pb13 0 {cwire}
Cw_vcan13 vcan13 0 {cwire}
Xb14 vdd 0 vdd nb14 pb14 zq_bias
Xv14 vdd 0 inp inn vcan14 vc0 0 0 0 0 0 g5 en nb14 ckp ckn zq_vga
Cl14 vcan14 0 40f
Cw_nb14 nb14 0 {cwire}
Cw_pb14 pb14 0 {cwire}
Cw_vcan14 vcan14 0 {cwire}
Xb15 vdd 0 vdd nb15 pb15 zq_bias
Xv15 vdd 0 inp inn vcan15 vc0 0 0 0 0 0 g5 en nb15 ckp ckn zq_vga
Cl15 vcan15 0 40f
Cw_nb15 nb15 0 {cwire}
Cw_pb15 pb15 0 {cwire}
Cw_vcan15 vcan15 0 {cwire}
Xb16 vdd 0 vdd nb16 pb16 zq_bias
Xv16 vdd 0 inp inn vcan16 vc0 0 0 0 0 0 g5 en nb16 ckp ckn zq_vga
Cl16 vcan16 0 40f
Cw_nb16 nb16 0 {cwire}
Cw_pb16 pb16 0 {cwire}
Cw_vcan16 vcan16 0 {cwire}
Xb17 vdd 0 vdd nb17 pb17 zq_bias
Xv17 vdd 0 inp inn vcan17 vc0 0 0 0 0 0 g5 en nb17 ckp ckn zq_vga
Cl17 vcan17 0 40f
Cw_nb17 nb17 0 {cwire}
Cw_pb17 pb17 0 {cwire}
Cw_vcan17 vcan17 0 {cwire}
Xb18 vdd 0 vdd nb18 pb18 zq_bias
Xv18 vdd 0 inp inn vcan18 vc0 0 0 0 0 0 g5 en nb18 ckp ckn zq_vga
Cl18 vcan18 0 40f
Cw_nb18 nb18 0 {cwire}
Cw_pb18 pb18 0 {cwire}
Cw_vcan18 vcan18 0 {cwire}
Xb19 vdd 0 vdd nb19 pb19 zq_bias
Xv19 vdd 0 inp inn vcan19 vc0 0 0 0 0 0 g5 en nb19 ckp ckn zq_vga
Cl19 vcan19 0 40f
Cw_nb19 nb19 0 {cwire}
Cw_pb19 pb19 0 {cwire}
Cw_vcan19 vcan19 0 {cwire}
Xb20 vdd 0 vdd nb20 pb20 zq_bias
Xv20 vdd 0 inp inn vcan20 vc0 0 0 0 0 0 g5 en nb20 ckp ckn zq_vga
Cl20 vcan20 0 40f
Cw_nb20 nb20 0 {cwire}
Cw_pb20 pb20 0 {cwire}
Cw_vcan20 vcan20 0 {cwire}
Xb21 vdd 0 vdd nb21 pb21 zq_bias
Xv21 vdd 0 inp inn vcan21 vc0 0 0 0 0 0 g5 en nb21 ckp ckn zq_vga
Cl21 vcan21 0 40f
Cw_nb21 nb21 0 {cwire}
Cw_pb21 pb21 0 {cwire}
Cw_vcan21 vcan21 0 {cwire}
Xb22 vdd 0 vdd nb22 pb22 zq_bias
Xv22 vdd 0 inp inn vcan22 vc0 0 0 0 0 0 g5 en nb22 ckp ckn zq_vga
Cl22 vcan22 0 40f
Cw_nb22 nb22 0 {cwire}
Cw_pb22 pb22 0 {cwire}
Cw_vcan22 vcan22 0 {cwire}
Xb23 vdd 0 vdd nb23 pb23 zq_bias
Xv23 vdd 0 inp inn vcan23 vc0 0 0 0 0 0 g5 en nb23 ckp ckn zq_vga
Cl23 vcan23 0 40f
Cw_nb23 nb23 0 {cwire}
Cw_pb23 pb23 0 {cwire}
Cw_vcan23 vcan23 0 {cwire}
.control
option method=trap
op
let oop = vector(24)
let oop[0] = v(xv0.vo) - v(vc0)
let oop[1] = v(xv1.vo) - v(vc0)
let oop[2] = v(xv2.vo) - v(vc0)
let oop[3] = v(xv3.vo) - v(vc0)
let oop[4] = v(xv4.vo) - v(vc0)
let oop[5] = v(xv5.vo) - v(vc0)
let oop[6] = v(xv6.vo) - v(vc0)
let oop[7] = v(xv7.vo) - v(vc0)
let oop[8] = v(xv8.vo) - v(vc0)
let oop[9] = v(xv9.vo) - v(vc0)
let oop[10] = v(xv10.vo) - v(vc0)
let oop[11] = v(xv11.vo) - v(vc0)
let oop[12] = v(xv12.vo) - v(vc0)
let oop[13] = v(xv13.vo) - v(vc0)
let oop[14] = v(xv14.vo) - v(vc0)
let oop[15] = v(xv15.vo) - v(vc0)
let oop[16] = v(xv16.vo) - v(vc0)
let oop[17] = v(xv17.vo) - v(vc0)
let oop[18] = v(xv18.vo) - v(vc0)
let oop[19] = v(xv19.vo) - v(vc0)
let oop[20] = v(xv20.vo) - v(vc0)
let oop[21] = v(xv21.vo) - v(vc0)
let oop[22] = v(xv22.vo) - v(vc0)
let oop[23] = v(xv23.vo) - v(vc0)
setplot const
let oop = op1.oop
setplot op1
tran 20p 132n 0 20p
let gs = vector(24)
let opn = vector(24)
meas tran vp0 avg v(xv0.vo) from=122.5n to=125n
meas tran vm0 avg v(xv0.vo) from=127.5n to=130n
meas tran vz0 avg v(xv0.vo) from=110n to=120n
let gs[0] = (vp0 - vm0)/2m
let opn[0] = 1000*(vz0 - v(vc0)[0]) - 1000*const.oop[0]
meas tran vp1 avg v(xv1.vo) from=122.5n to=125n
meas tran vm1 avg v(xv1.vo) from=127.5n to=130n
meas tran vz1 avg v(xv1.vo) from=110n to=120n
let gs[1] = (vp1 - vm1)/2m
let opn[1] = 1000*(vz1 - v(vc0)[0]) - 1000*const.oop[1]
meas tran vp2 avg v(xv2.vo) from=122.5n to=125n
meas tran vm2 avg v(xv2.vo) from=127.5n to=130n
meas tran vz2 avg v(xv2.vo) from=110n to=120n
let gs[2] = (vp2 - vm2)/2m
let opn[2] = 1000*(vz2 - v(vc0)[0]) - 1000*const.oop[2]
meas tran vp3 avg v(xv3.vo) from=122.5n to=125n
meas tran vm3 avg v(xv3.vo) from=127.5n to=130n
meas tran vz3 avg v(xv3.vo) from=110n to=120n
let gs[3] = (vp3 - vm3)/2m
let opn[3] = 1000*(vz3 - v(vc0)[0]) - 1000*const.oop[3]
meas tran vp4 avg v(xv4.vo) from=122.5n to=125n
meas tran vm4 avg v(xv4.vo) from=127.5n to=130n
meas tran vz4 avg v(xv4.vo) from=110n to=120n
let gs[4] = (vp4 - vm4)/2m
let opn[4] = 1000*(vz4 - v(vc0)[0]) - 1000*const.oop[4]
meas tran vp5 avg v(xv5.vo) from=122.5n to=125n
meas tran vm5 avg v(xv5.vo) from=127.5n to=130n
meas tran vz5 avg v(xv5.vo) from=110n to=120n
let gs[5] = (vp5 - vm5)/2m
let opn[5] = 1000*(vz5 - v(vc0)[0]) - 1000*const.oop[5]
meas tran vp6 avg v(xv6.vo) from=122.5n to=125n
meas tran vm6 avg v(xv6.vo) from=127.5n to=130n
meas tran vz6 avg v(xv6.vo) from=110n to=120n
let gs[6] = (vp6 - vm6)/2m
let opn[6] = 1000*(vz6 - v(vc0)[0]) - 1000*const.oop[6]
meas tran vp7 avg v(xv7.vo) from=122.5n to=125n
meas tran vm7 avg v(xv7.vo) from=127.5n to=130n
meas tran vz7 avg v(xv7.vo) from=110n to=120n
let gs[7] = (vp7 - vm7)/2m
let opn[7] = 1000*(vz7 - v(vc0)[0]) - 1000*const.oop[7]
meas tran vp8 avg v(xv8.vo) from=122.5n to=125n
meas tran vm8 avg v(xv8.vo) from=127.5n to=130n
meas tran vz8 avg v(xv8.vo) from=110n to=120n
let gs[8] = (vp8 - vm8)/2m
let opn[8] = 1000*(vz8 - v(vc0)[0]) - 1000*const.oop[8]
meas tran vp9 avg v(xv9.vo) from=122.5n to=125n
meas tran vm9 avg v(xv9.vo) from=127.5n to=130n
meas tran vz9 avg v(xv9.vo) from=110n to=120n
let gs[9] = (vp9 - vm9)/2m
let opn[9] = 1000*(vz9 - v(vc0)[0]) - 1000*const.oop[9]
meas tran vp10 avg v(xv10.vo) from=122.5n to=125n
meas tran vm10 avg v(xv10.vo) from=127.5n to=130n
meas tran vz10 avg v(xv10.vo) from=110n to=120n
let gs[10] = (vp10 - vm10)/2m
let opn[10] = 1000*(vz10 - v(vc0)[0]) - 1000*const.oop[10]
meas tran vp11 avg v(xv11.vo) from=122.5n to=125n
meas tran vm11 avg v(xv11.vo) from=127.5n to=130n
meas tran vz11 avg v(xv11.vo) from=110n to=120n
let gs[11] = (vp11 - vm11)/2m
let opn[11] = 1000*(vz11 - v(vc0)[0]) - 1000*const.oop[11]
meas tran vp12 avg v(xv12.vo) from=122.5n to=125n
meas tran vm12 avg v(xv12.vo) from=127.5n to=130n
meas tran vz12 avg v(xv12.vo) from=110n to=120n
let gs[12] = (vp12 - vm12)/2m
let opn[12] = 1000*(vz12 - v(vc0)[0]) - 1000*const.oop[12]
meas tran vp13 avg v(xv13.vo) from=122.5n to=125n
meas tran vm13 avg v(xv13.vo) from=127.5n to=130n
meas tran vz13 avg v(xv13.vo) from=110n to=120n
let gs[13] = (vp13 - vm13)/2m
let opn[13] = 1000*(vz13 - v(vc0)[0]) - 1000*const.oop[13]
meas tran vp14 avg v(xv14.vo) from=122.5n to=125n
meas tran vm14 avg v(xv14.vo) from=127.5n to=130n
meas tran vz14 avg v(xv14.vo) from=110n to=120n
let gs[14] = (vp14 - vm14)/2m
let opn[14] = 1000*(vz14 - v(vc0)[0]) - 1000*const.oop[14]
meas tran vp15 avg v(xv15.vo) from=122.5n to=125n
meas tran vm15 avg v(xv15.vo) from=127.5n to=130n
meas tran vz15 avg v(xv15.vo) from=110n to=120n
let gs[15] = (vp15 - vm15)/2m
let opn[15] = 1000*(vz15 - v(vc0)[0]) - 1000*const.oop[15]
meas tran vp16 avg v(xv16.vo) from=122.5n to=125n
meas tran vm16 avg v(xv16.vo) from=127.5n to=130n
meas tran vz16 avg v(xv16.vo) from=110n to=120n
let gs[16] = (vp16 - vm16)/2m
let opn[16] = 1000*(vz16 - v(vc0)[0]) - 1000*const.oop[16]
meas tran vp17 avg v(xv17.vo) from=122.5n to=125n
meas tran vm17 avg v(xv17.vo) from=127.5n to=130n
meas tran vz17 avg v(xv17.vo) from=110n to=120n
let gs[17] = (vp17 - vm17)/2m
let opn[17] = 1000*(vz17 - v(vc0)[0]) - 1000*const.oop[17]
meas tran vp18 avg v(xv18.vo) from=122.5n to=125n
meas tran vm18 avg v(xv18.vo) from=127.5n to=130n
meas tran vz18 avg v(xv18.vo) from=110n to=120n
let gs[18] = (vp18 - vm18)/2m
let opn[18] = 1000*(vz18 - v(vc0)[0]) - 1000*const.oop[18]
meas tran vp19 avg v(xv19.vo) from=122.5n to=125n
meas tran vm19 avg v(xv19.vo) from=127.5n to=130n
meas tran vz19 avg v(xv19.vo) from=110n to=120n
let gs[19] = (vp19 - vm19)/2m
let opn[19] = 1000*(vz19 - v(vc0)[0]) - 1000*const.oop[19]
meas tran vp20 avg v(xv20.vo) from=122.5n to=125n
meas tran vm20 avg v(xv20.vo) from=127.5n to=130n
meas tran vz20 avg v(xv20.vo) from=110n to=120n
let gs[20] = (vp20 - vm20)/2m
let opn[20] = 1000*(vz20 - v(vc0)[0]) - 1000*const.oop[20]
meas tran vp21 avg v(xv21.vo) from=122.5n to=125n
meas tran vm21 avg v(xv21.vo) from=127.5n to=130n
meas tran vz21 avg v(xv21.vo) from=110n to=120n
let gs[21] = (vp21 - vm21)/2m
let opn[21] = 1000*(vz21 - v(vc0)[0]) - 1000*const.oop[21]
meas tran vp22 avg v(xv22.vo) from=122.5n to=125n
meas tran vm22 avg v(xv22.vo) from=127.5n to=130n
meas tran vz22 avg v(xv22.vo) from=110n to=120n
let gs[22] = (vp22 - vm22)/2m
let opn[22] = 1000*(vz22 - v(vc0)[0]) - 1000*const.oop[22]
meas tran vp23 avg v(xv23.vo) from=122.5n to=125n
meas tran vm23 avg v(xv23.vo) from=127.5n to=130n
meas tran vz23 avg v(xv23.vo) from=110n to=120n
let gs[23] = (vp23 - vm23)/2m
let opn[23] = 1000*(vz23 - v(vc0)[0]) - 1000*const.oop[23]
let os = 1000*const.oop
let g_mean = mean(gs)
let g_sigma_pct = 100*sqrt(mean((gs-g_mean)*(gs-g_mean)))/g_mean
let g_min = vecmin(gs)
let g_max = vecmax(gs)
let off_mean_mv = mean(os)
let off_sigma_mv = sqrt(mean((os-off_mean_mv)*(os-off_mean_mv)))
let off_max_mv = vecmax(abs(os))
let o_mean = mean(opn)
let open_sigma_mv = sqrt(mean((opn-o_mean)*(opn-o_mean)))
let open_max_mv = vecmax(abs(opn))
print g_mean g_sigma_pct g_min g_max
print off_mean_mv off_sigma_mv off_max_mv o_mean open_sigma_mv open_max_mv
print os opn
rusage all
.endc
