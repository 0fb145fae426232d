* zq_vga under mismatch (mmsig = 15 mV): twenty-four copies, each with its own
* zq_bias (whose unit current itself spreads with mismatch), at code 34
* (unity path gain at tt in the 4.0 GHz band), vcan0 = 0.37 V.  Every
* instance draws its own offsets (fixed seed, benches/zq.py).  G of each copy
* from a +-1 mV DC sweep at its amplifier output vo; figures: g_mean,
* g_sigma_pct, g_min, g_max, and vo's offset from vcan0 (off_sigma_mv,
* off_max_mv).
.param mmsig=15m
Vdd vdd 0 {vdd}
Vc0 vc0 0 0.37
Vcm cm 0 {vdd/2}
Vd vd 0 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Ven en 0 {vdd}
Vg1 g1 0 {vdd}
Vg5 g5 0 {vdd}
Xb0 vdd 0 vdd nb0 pb0 zq_bias
Xv0 vdd 0 inp inn vcan0 vc0 0 g1 0 0 0 g5 en nb0 zq_vga
Cw_nb0 nb0 0 {cwire}
Cw_pb0 pb0 0 {cwire}
Cw_vcan0 vcan0 0 {cwire}
Xb1 vdd 0 vdd nb1 pb1 zq_bias
Xv1 vdd 0 inp inn vcan1 vc0 0 g1 0 0 0 g5 en nb1 zq_vga
Cw_nb1 nb1 0 {cwire}
Cw_pb1 pb1 0 {cwire}
Cw_vcan1 vcan1 0 {cwire}
Xb2 vdd 0 vdd nb2 pb2 zq_bias
Xv2 vdd 0 inp inn vcan2 vc0 0 g1 0 0 0 g5 en nb2 zq_vga
Cw_nb2 nb2 0 {cwire}
Cw_pb2 pb2 0 {cwire}
Cw_vcan2 vcan2 0 {cwire}
Xb3 vdd 0 vdd nb3 pb3 zq_bias
Xv3 vdd 0 inp inn vcan3 vc0 0 g1 0 0 0 g5 en nb3 zq_vga
Cw_nb3 nb3 0 {cwire}
Cw_pb3 pb3 0 {cwire}
Cw_vcan3 vcan3 0 {cwire}
Xb4 vdd 0 vdd nb4 pb4 zq_bias
Xv4 vdd 0 inp inn vcan4 vc0 0 g1 0 0 0 g5 en nb4 zq_vga
Cw_nb4 nb4 0 {cwire}
Cw_pb4 pb4 0 {cwire}
Cw_vcan4 vcan4 0 {cwire}
Xb5 vdd 0 vdd nb5 pb5 zq_bias
Xv5 vdd 0 inp inn vcan5 vc0 0 g1 0 0 0 g5 en nb5 zq_vga
Cw_nb5 nb5 0 {cwire}
Cw_pb5 pb5 0 {cwire}
Cw_vcan5 vcan5 0 {cwire}
Xb6 vdd 0 vdd nb6 pb6 zq_bias
Xv6 vdd 0 inp inn vcan6 vc0 0 g1 0 0 0 g5 en nb6 zq_vga
Cw_nb6 nb6 0 {cwire}
Cw_pb6 pb6 0 {cwire}
Cw_vcan6 vcan6 0 {cwire}
Xb7 vdd 0 vdd nb7 pb7 zq_bias
Xv7 vdd 0 inp inn vcan7 vc0 0 g1 0 0 0 g5 en nb7 zq_vga
Cw_nb7 nb7 0 {cwire}
Cw_pb7 pb7 0 {cwire}
Cw_vcan7 vcan7 0 {cwire}
Xb8 vdd 0 vdd nb8 pb8 zq_bias
Xv8 vdd 0 inp inn vcan8 vc0 0 g1 0 0 0 g5 en nb8 zq_vga
Cw_nb8 nb8 0 {cwire}
Cw_pb8 pb8 0 {cwire}
Cw_vcan8 vcan8 0 {cwire}
Xb9 vdd 0 vdd nb9 pb9 zq_bias
Xv9 vdd 0 inp inn vcan9 vc0 0 g1 0 0 0 g5 en nb9 zq_vga
Cw_nb9 nb9 0 {cwire}
Cw_pb9 pb9 0 {cwire}
Cw_vcan9 vcan9 0 {cwire}
Xb10 vdd 0 vdd nb10 pb10 zq_bias
Xv10 vdd 0 inp inn vcan10 vc0 0 g1 0 0 0 g5 en nb10 zq_vga
Cw_nb10 nb10 0 {cwire}
Cw_pb10 pb10 0 {cwire}
Cw_vcan10 vcan10 0 {cwire}
Xb11 vdd 0 vdd nb11 pb11 zq_bias
Xv11 vdd 0 inp inn vcan11 vc0 0 g1 0 0 0 g5 en nb11 zq_vga
Cw_nb11 nb11 0 {cwire}
Cw_pb11 pb11 0 {cwire}
Cw_vcan11 vcan11 0 {cwire}
Xb12 vdd 0 vdd nb12 pb12 zq_bias
Xv12 vdd 0 inp inn vcan12 vc0 0 g1 0 0 0 g5 en nb12 zq_vga
Cw_nb12 nb12 0 {cwire}
Cw_pb12 pb12 0 {cwire}
Cw_vcan12 vcan12 0 {cwire}
Xb13 vdd 0 vdd nb13 pb13 zq_bias
Xv13 vdd 0 inp inn vcan13 vc0 0 g1 0 0 0 g5 en nb13 zq_vga
Cw_nb13 nb13 0 {cwire}
Cw_pb13 pb13 0 {cwire}
Cw_vcan13 vcan13 0 {cwire}
Xb14 vdd 0 vdd nb14 pb14 zq_bias
Xv14 vdd 0 inp inn vcan14 vc0 0 g1 0 0 0 g5 en nb14 zq_vga
Cw_nb14 nb14 0 {cwire}
Cw_pb14 pb14 0 {cwire}
Cw_vcan14 vcan14 0 {cwire}
Xb15 vdd 0 vdd nb15 pb15 zq_bias
Xv15 vdd 0 inp inn vcan15 vc0 0 g1 0 0 0 g5 en nb15 zq_vga
Cw_nb15 nb15 0 {cwire}
Cw_pb15 pb15 0 {cwire}
Cw_vcan15 vcan15 0 {cwire}
Xb16 vdd 0 vdd nb16 pb16 zq_bias
Xv16 vdd 0 inp inn vcan16 vc0 0 g1 0 0 0 g5 en nb16 zq_vga
Cw_nb16 nb16 0 {cwire}
Cw_pb16 pb16 0 {cwire}
Cw_vcan16 vcan16 0 {cwire}
Xb17 vdd 0 vdd nb17 pb17 zq_bias
Xv17 vdd 0 inp inn vcan17 vc0 0 g1 0 0 0 g5 en nb17 zq_vga
Cw_nb17 nb17 0 {cwire}
Cw_pb17 pb17 0 {cwire}
Cw_vcan17 vcan17 0 {cwire}
Xb18 vdd 0 vdd nb18 pb18 zq_bias
Xv18 vdd 0 inp inn vcan18 vc0 0 g1 0 0 0 g5 en nb18 zq_vga
Cw_nb18 nb18 0 {cwire}
Cw_pb18 pb18 0 {cwire}
Cw_vcan18 vcan18 0 {cwire}
Xb19 vdd 0 vdd nb19 pb19 zq_bias
Xv19 vdd 0 inp inn vcan19 vc0 0 g1 0 0 0 g5 en nb19 zq_vga
Cw_nb19 nb19 0 {cwire}
Cw_pb19 pb19 0 {cwire}
Cw_vcan19 vcan19 0 {cwire}
Xb20 vdd 0 vdd nb20 pb20 zq_bias
Xv20 vdd 0 inp inn vcan20 vc0 0 g1 0 0 0 g5 en nb20 zq_vga
Cw_nb20 nb20 0 {cwire}
Cw_pb20 pb20 0 {cwire}
Cw_vcan20 vcan20 0 {cwire}
Xb21 vdd 0 vdd nb21 pb21 zq_bias
Xv21 vdd 0 inp inn vcan21 vc0 0 g1 0 0 0 g5 en nb21 zq_vga
Cw_nb21 nb21 0 {cwire}
Cw_pb21 pb21 0 {cwire}
Cw_vcan21 vcan21 0 {cwire}
Xb22 vdd 0 vdd nb22 pb22 zq_bias
Xv22 vdd 0 inp inn vcan22 vc0 0 g1 0 0 0 g5 en nb22 zq_vga
Cw_nb22 nb22 0 {cwire}
Cw_pb22 pb22 0 {cwire}
Cw_vcan22 vcan22 0 {cwire}
Xb23 vdd 0 vdd nb23 pb23 zq_bias
Xv23 vdd 0 inp inn vcan23 vc0 0 g1 0 0 0 g5 en nb23 zq_vga
Cw_nb23 nb23 0 {cwire}
Cw_pb23 pb23 0 {cwire}
Cw_vcan23 vcan23 0 {cwire}
.control
dc vd -1m 1m 1m
let gs = vector(24)
let os = vector(24)
let gs[0] = (v(xv0.vo)[2]-v(xv0.vo)[0])/2m
let os[0] = 1000*(v(xv0.vo)[1]-v(vc0)[1])
let gs[1] = (v(xv1.vo)[2]-v(xv1.vo)[0])/2m
let os[1] = 1000*(v(xv1.vo)[1]-v(vc0)[1])
let gs[2] = (v(xv2.vo)[2]-v(xv2.vo)[0])/2m
let os[2] = 1000*(v(xv2.vo)[1]-v(vc0)[1])
let gs[3] = (v(xv3.vo)[2]-v(xv3.vo)[0])/2m
let os[3] = 1000*(v(xv3.vo)[1]-v(vc0)[1])
let gs[4] = (v(xv4.vo)[2]-v(xv4.vo)[0])/2m
let os[4] = 1000*(v(xv4.vo)[1]-v(vc0)[1])
let gs[5] = (v(xv5.vo)[2]-v(xv5.vo)[0])/2m
let os[5] = 1000*(v(xv5.vo)[1]-v(vc0)[1])
let gs[6] = (v(xv6.vo)[2]-v(xv6.vo)[0])/2m
let os[6] = 1000*(v(xv6.vo)[1]-v(vc0)[1])
let gs[7] = (v(xv7.vo)[2]-v(xv7.vo)[0])/2m
let os[7] = 1000*(v(xv7.vo)[1]-v(vc0)[1])
let gs[8] = (v(xv8.vo)[2]-v(xv8.vo)[0])/2m
let os[8] = 1000*(v(xv8.vo)[1]-v(vc0)[1])
let gs[9] = (v(xv9.vo)[2]-v(xv9.vo)[0])/2m
let os[9] = 1000*(v(xv9.vo)[1]-v(vc0)[1])
let gs[10] = (v(xv10.vo)[2]-v(xv10.vo)[0])/2m
let os[10] = 1000*(v(xv10.vo)[1]-v(vc0)[1])
let gs[11] = (v(xv11.vo)[2]-v(xv11.vo)[0])/2m
let os[11] = 1000*(v(xv11.vo)[1]-v(vc0)[1])
let gs[12] = (v(xv12.vo)[2]-v(xv12.vo)[0])/2m
let os[12] = 1000*(v(xv12.vo)[1]-v(vc0)[1])
let gs[13] = (v(xv13.vo)[2]-v(xv13.vo)[0])/2m
let os[13] = 1000*(v(xv13.vo)[1]-v(vc0)[1])
let gs[14] = (v(xv14.vo)[2]-v(xv14.vo)[0])/2m
let os[14] = 1000*(v(xv14.vo)[1]-v(vc0)[1])
let gs[15] = (v(xv15.vo)[2]-v(xv15.vo)[0])/2m
let os[15] = 1000*(v(xv15.vo)[1]-v(vc0)[1])
let gs[16] = (v(xv16.vo)[2]-v(xv16.vo)[0])/2m
let os[16] = 1000*(v(xv16.vo)[1]-v(vc0)[1])
let gs[17] = (v(xv17.vo)[2]-v(xv17.vo)[0])/2m
let os[17] = 1000*(v(xv17.vo)[1]-v(vc0)[1])
let gs[18] = (v(xv18.vo)[2]-v(xv18.vo)[0])/2m
let os[18] = 1000*(v(xv18.vo)[1]-v(vc0)[1])
let gs[19] = (v(xv19.vo)[2]-v(xv19.vo)[0])/2m
let os[19] = 1000*(v(xv19.vo)[1]-v(vc0)[1])
let gs[20] = (v(xv20.vo)[2]-v(xv20.vo)[0])/2m
let os[20] = 1000*(v(xv20.vo)[1]-v(vc0)[1])
let gs[21] = (v(xv21.vo)[2]-v(xv21.vo)[0])/2m
let os[21] = 1000*(v(xv21.vo)[1]-v(vc0)[1])
let gs[22] = (v(xv22.vo)[2]-v(xv22.vo)[0])/2m
let os[22] = 1000*(v(xv22.vo)[1]-v(vc0)[1])
let gs[23] = (v(xv23.vo)[2]-v(xv23.vo)[0])/2m
let os[23] = 1000*(v(xv23.vo)[1]-v(vc0)[1])
let g_mean = mean(gs)
let g_sigma_pct = 100*sqrt(mean((gs-g_mean)*(gs-g_mean)))/g_mean
let g_min = vecmin(gs)
let g_max = vecmax(gs)
let o_mean = mean(os)
let off_sigma_mv = sqrt(mean((os-o_mean)*(os-o_mean)))
let off_max_mv = vecmax(abs(os))
print g_mean g_sigma_pct g_min g_max off_sigma_mv off_max_mv
.endc
