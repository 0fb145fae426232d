* Mismatch (mmsig = 15 mV for 2 fins, fixed seed 7): five copies of the path
* (static mixer, zq_tia, zq_oscan, zq_vga at code 32) at their operating
* point.  zq_oscan's integrator drives vrep, the replica's vcan legs; the
* replica and the mixer are linearised here as a differential current
* gnom (vrep - nb) into ip/in (gnom: the slope at the null in the 4.0 GHz
* band, benches/unit/replica_loop_rf.sp), so the delay loop closes.
* Prints, per copy, the TIA's residual output difference (mV), vrep (V) and
* the mixer current the loop asks of the replica, iinj = gnom (vrep - nb)
* (uA: the mismatch of the TIA's input, the proportional pair and the
* resistors; the replica and mixer mismatch are in
* benches/unit/replica_loop_mm.sp), and the VGA's internal output vo
* against vcan0 (mV; vcan itself is AC-coupled), and the worst of each.
.param mmsig=15m
.param gnom={vdd < 0.69 ? 423u : (vdd > 0.72 ? 1422u : 1114u)}
Vgn gn 0 {gnom}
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
Xo1 vdd 0 op1 on1 ip1 in1 nb vrep1 nb zq_oscan
Gp1 0 ip1 vrep1 nb {gnom/2}
Gn1 in1 0 vrep1 nb {gnom/2}
Cw_vrep1 vrep1 0 {cwire}
Xv1 vdd 0 op1 on1 vcan1 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl1 vcan1 0 5f
Xm2 lop lon rf rf ip2 in2 0 zq_mixer
Xt2 vdd 0 ip2 in2 op2 on2 nb zq_tia
Xo2 vdd 0 op2 on2 ip2 in2 nb vrep2 nb zq_oscan
Gp2 0 ip2 vrep2 nb {gnom/2}
Gn2 in2 0 vrep2 nb {gnom/2}
Cw_vrep2 vrep2 0 {cwire}
Xv2 vdd 0 op2 on2 vcan2 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl2 vcan2 0 5f
Xm3 lop lon rf rf ip3 in3 0 zq_mixer
Xt3 vdd 0 ip3 in3 op3 on3 nb zq_tia
Xo3 vdd 0 op3 on3 ip3 in3 nb vrep3 nb zq_oscan
Gp3 0 ip3 vrep3 nb {gnom/2}
Gn3 in3 0 vrep3 nb {gnom/2}
Cw_vrep3 vrep3 0 {cwire}
Xv3 vdd 0 op3 on3 vcan3 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl3 vcan3 0 5f
Xm4 lop lon rf rf ip4 in4 0 zq_mixer
Xt4 vdd 0 ip4 in4 op4 on4 nb zq_tia
Xo4 vdd 0 op4 on4 ip4 in4 nb vrep4 nb zq_oscan
Gp4 0 ip4 vrep4 nb {gnom/2}
Gn4 in4 0 vrep4 nb {gnom/2}
Cw_vrep4 vrep4 0 {cwire}
Xv4 vdd 0 op4 on4 vcan4 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl4 vcan4 0 5f
Xm5 lop lon rf rf ip5 in5 0 zq_mixer
Xt5 vdd 0 ip5 in5 op5 on5 nb zq_tia
Xo5 vdd 0 op5 on5 ip5 in5 nb vrep5 nb zq_oscan
Gp5 0 ip5 vrep5 nb {gnom/2}
Gn5 in5 0 vrep5 nb {gnom/2}
Cw_vrep5 vrep5 0 {cwire}
Xv5 vdd 0 op5 on5 vcan5 vc0 g0 g1 g2 g3 g4 g5 en nb vdd 0 zq_vga
Cl5 vcan5 0 5f
.control
op
let vd1_mv = 1000*(v(op1)-v(on1))
let vrep1_v = v(vrep1)
let iinj1_ua = 1e6*v(gn)*(v(vrep1) - v(nb))
let vo1_mv = 1000*(v(xv1.vo)-v(vc0))
print vd1_mv vrep1_v iinj1_ua vo1_mv
let vd2_mv = 1000*(v(op2)-v(on2))
let vrep2_v = v(vrep2)
let iinj2_ua = 1e6*v(gn)*(v(vrep2) - v(nb))
let vo2_mv = 1000*(v(xv2.vo)-v(vc0))
print vd2_mv vrep2_v iinj2_ua vo2_mv
let vd3_mv = 1000*(v(op3)-v(on3))
let vrep3_v = v(vrep3)
let iinj3_ua = 1e6*v(gn)*(v(vrep3) - v(nb))
let vo3_mv = 1000*(v(xv3.vo)-v(vc0))
print vd3_mv vrep3_v iinj3_ua vo3_mv
let vd4_mv = 1000*(v(op4)-v(on4))
let vrep4_v = v(vrep4)
let iinj4_ua = 1e6*v(gn)*(v(vrep4) - v(nb))
let vo4_mv = 1000*(v(xv4.vo)-v(vc0))
print vd4_mv vrep4_v iinj4_ua vo4_mv
let vd5_mv = 1000*(v(op5)-v(on5))
let vrep5_v = v(vrep5)
let iinj5_ua = 1e6*v(gn)*(v(vrep5) - v(nb))
let vo5_mv = 1000*(v(xv5.vo)-v(vc0))
print vd5_mv vrep5_v iinj5_ua vo5_mv
let vd_worst_mv = max(max(max(abs(vd1_mv),abs(vd2_mv)),max(abs(vd3_mv),abs(vd4_mv))),abs(vd5_mv))
let vo_worst_mv = max(max(max(abs(vo1_mv),abs(vo2_mv)),max(abs(vo3_mv),abs(vo4_mv))),abs(vo5_mv))
let iinj_worst_ua = max(max(max(abs(iinj1_ua),abs(iinj2_ua)),max(abs(iinj3_ua),abs(iinj4_ua))),abs(iinj5_ua))
print vd_worst_mv vo_worst_mv iinj_worst_ua
.endc
