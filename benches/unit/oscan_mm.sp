* Mismatch (mmsig = 15 mV for 2 fins, fixed seed 7): five copies of the path
* (static mixer, zq_tia, zq_oscan, zq_vga at code 32) at their operating
* point.  Prints, per copy, the TIA's residual output difference (mV), the
* integrator output c (V; its range is about 0.15 to 0.6 V) and the VGA's
* internal output vo against vcan0 (mV; vcan itself is AC-coupled), and the
* worst of each.
.param mmsig=15m
.options seed=7
Vdd vdd 0 {vdd}
Ib vdd nb 10u
Nbu nb nb 0 0 nmos_lvt L=40n nfin=2
.nodeset v(nb)=0.37
Rm1 vdd vc0 {200k*rfac}
Rm2 vc0 0 {200k*rfac}
Vlop lop 0 {vdd}
Vlon lon 0 0
Vrf rf 0 {vdd/2}
Ven en 0 {vdd}
Vg0 g0 0 0
Vg1 g1 0 0
Vg2 g2 0 0
Vg3 g3 0 0
Vg4 g4 0 0
Vg5 g5 0 {vdd}
Xm1 lop lon rf rf ip1 in1 0 zq_mixer
Xt1 vdd 0 ip1 in1 op1 on1 nb zq_tia
Xo1 vdd 0 op1 on1 ip1 in1 nb zq_oscan
Xv1 vdd 0 op1 on1 vcan1 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl1 vcan1 0 5f
Xm2 lop lon rf rf ip2 in2 0 zq_mixer
Xt2 vdd 0 ip2 in2 op2 on2 nb zq_tia
Xo2 vdd 0 op2 on2 ip2 in2 nb zq_oscan
Xv2 vdd 0 op2 on2 vcan2 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl2 vcan2 0 5f
Xm3 lop lon rf rf ip3 in3 0 zq_mixer
Xt3 vdd 0 ip3 in3 op3 on3 nb zq_tia
Xo3 vdd 0 op3 on3 ip3 in3 nb zq_oscan
Xv3 vdd 0 op3 on3 vcan3 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl3 vcan3 0 5f
Xm4 lop lon rf rf ip4 in4 0 zq_mixer
Xt4 vdd 0 ip4 in4 op4 on4 nb zq_tia
Xo4 vdd 0 op4 on4 ip4 in4 nb zq_oscan
Xv4 vdd 0 op4 on4 vcan4 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl4 vcan4 0 5f
Xm5 lop lon rf rf ip5 in5 0 zq_mixer
Xt5 vdd 0 ip5 in5 op5 on5 nb zq_tia
Xo5 vdd 0 op5 on5 ip5 in5 nb zq_oscan
Xv5 vdd 0 op5 on5 vcan5 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl5 vcan5 0 5f
.control
op
let vd1_mv = 1000*(v(op1)-v(on1))
let c1_v = v(xo1.c)
let vo1_mv = 1000*(v(xv1.vo)-v(vc0))
print vd1_mv c1_v vo1_mv
let vd2_mv = 1000*(v(op2)-v(on2))
let c2_v = v(xo2.c)
let vo2_mv = 1000*(v(xv2.vo)-v(vc0))
print vd2_mv c2_v vo2_mv
let vd3_mv = 1000*(v(op3)-v(on3))
let c3_v = v(xo3.c)
let vo3_mv = 1000*(v(xv3.vo)-v(vc0))
print vd3_mv c3_v vo3_mv
let vd4_mv = 1000*(v(op4)-v(on4))
let c4_v = v(xo4.c)
let vo4_mv = 1000*(v(xv4.vo)-v(vc0))
print vd4_mv c4_v vo4_mv
let vd5_mv = 1000*(v(op5)-v(on5))
let c5_v = v(xo5.c)
let vo5_mv = 1000*(v(xv5.vo)-v(vc0))
print vd5_mv c5_v vo5_mv
let vd_worst_mv = max(max(max(abs(vd1_mv),abs(vd2_mv)),max(abs(vd3_mv),abs(vd4_mv))),abs(vd5_mv))
let vo_worst_mv = max(max(max(abs(vo1_mv),abs(vo2_mv)),max(abs(vo3_mv),abs(vo4_mv))),abs(vo5_mv))
print vd_worst_mv vo_worst_mv
.endc
