* DR-4: zq_vga's enable with mismatch (mmsig = 15 mV): twenty copies at
* code 32, one zq_bias (nb) for all (each copy's gain comes from its own
* switched-capacitor reference), vcan0 = 0.37 V, the ring-rate clock at
* 4 GHz, no input.  While en = 0 the VGA runs, vcan rests at vr (the shunt
* switch) and Co's far plate x rests at vr through 50 k (100 ns), so Co
* holds vo - vr; en rises at 300 ns (the reference started by 60 ns and
* vo's step at its start has had 2.4 of x's time constants), closing the
* series switch from x to vcan.  vcan's step from 299 ns to 400 ns, 100 ns
* after en, in mV (en_step_mean_mv, en_step_sigma_mv, en_step_max_mv: the
* largest |step|); in ps at the I cell it is x kd (benches/canc_gain.py).
* Run with mmsig = 0 for the nominal step (en_step_mean_mv).
.param mmsig=15m
.param fck=4g
Vdd vdd 0 {vdd}
Vc0 vc0 0 0.37
Vcm cm 0 {vdd/2}
Ven en 0 pwl(0 0 300n 0 300.05n {vdd})
Vg5 g5 0 {vdd}
Vckp ckp 0 pulse(0 {vdd} 0 {0.0625/fck} {0.0625/fck} {0.4375/fck} {1/fck})
Vckn ckn 0 pulse({vdd} 0 0 {0.0625/fck} {0.0625/fck} {0.4375/fck} {1/fck})
Xb vdd 0 vdd nb pb zq_bias
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
Xv0 vdd 0 cm cm vcan0 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl0 vcan0 0 40f
Cw_vcan0 vcan0 0 {cwire}
Xv1 vdd 0 cm cm vcan1 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl1 vcan1 0 40f
Cw_vcan1 vcan1 0 {cwire}
Xv2 vdd 0 cm cm vcan2 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl2 vcan2 0 40f
Cw_vcan2 vcan2 0 {cwire}
Xv3 vdd 0 cm cm vcan3 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl3 vcan3 0 40f
Cw_vcan3 vcan3 0 {cwire}
Xv4 vdd 0 cm cm vcan4 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl4 vcan4 0 40f
Cw_vcan4 vcan4 0 {cwire}
Xv5 vdd 0 cm cm vcan5 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl5 vcan5 0 40f
Cw_vcan5 vcan5 0 {cwire}
Xv6 vdd 0 cm cm vcan6 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl6 vcan6 0 40f
Cw_vcan6 vcan6 0 {cwire}
Xv7 vdd 0 cm cm vcan7 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl7 vcan7 0 40f
Cw_vcan7 vcan7 0 {cwire}
Xv8 vdd 0 cm cm vcan8 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl8 vcan8 0 40f
Cw_vcan8 vcan8 0 {cwire}
Xv9 vdd 0 cm cm vcan9 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl9 vcan9 0 40f
Cw_vcan9 vcan9 0 {cwire}
Xv10 vdd 0 cm cm vcan10 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl10 vcan10 0 40f
Cw_vcan10 vcan10 0 {cwire}
Xv11 vdd 0 cm cm vcan11 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl11 vcan11 0 40f
Cw_vcan11 vcan11 0 {cwire}
Xv12 vdd 0 cm cm vcan12 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl12 vcan12 0 40f
Cw_vcan12 vcan12 0 {cwire}
Xv13 vdd 0 cm cm vcan13 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl13 vcan13 0 40f
Cw_vcan13 vcan13 0 {cwire}
Xv14 vdd 0 cm cm vcan14 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl14 vcan14 0 40f
Cw_vcan14 vcan14 0 {cwire}
Xv15 vdd 0 cm cm vcan15 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl15 vcan15 0 40f
Cw_vcan15 vcan15 0 {cwire}
Xv16 vdd 0 cm cm vcan16 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl16 vcan16 0 40f
Cw_vcan16 vcan16 0 {cwire}
Xv17 vdd 0 cm cm vcan17 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl17 vcan17 0 40f
Cw_vcan17 vcan17 0 {cwire}
Xv18 vdd 0 cm cm vcan18 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl18 vcan18 0 40f
Cw_vcan18 vcan18 0 {cwire}
Xv19 vdd 0 cm cm vcan19 vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl19 vcan19 0 40f
Cw_vcan19 vcan19 0 {cwire}
.control
option method=trap
tran 20p 400n 0 20p
let st = vector(20)
meas tran e00 find v(vcan0) at=299n
meas tran e10 find v(vcan0) at=400n
let st[0] = 1000*(e10 - e00)
meas tran e01 find v(vcan1) at=299n
meas tran e11 find v(vcan1) at=400n
let st[1] = 1000*(e11 - e01)
meas tran e02 find v(vcan2) at=299n
meas tran e12 find v(vcan2) at=400n
let st[2] = 1000*(e12 - e02)
meas tran e03 find v(vcan3) at=299n
meas tran e13 find v(vcan3) at=400n
let st[3] = 1000*(e13 - e03)
meas tran e04 find v(vcan4) at=299n
meas tran e14 find v(vcan4) at=400n
let st[4] = 1000*(e14 - e04)
meas tran e05 find v(vcan5) at=299n
meas tran e15 find v(vcan5) at=400n
let st[5] = 1000*(e15 - e05)
meas tran e06 find v(vcan6) at=299n
meas tran e16 find v(vcan6) at=400n
let st[6] = 1000*(e16 - e06)
meas tran e07 find v(vcan7) at=299n
meas tran e17 find v(vcan7) at=400n
let st[7] = 1000*(e17 - e07)
meas tran e08 find v(vcan8) at=299n
meas tran e18 find v(vcan8) at=400n
let st[8] = 1000*(e18 - e08)
meas tran e09 find v(vcan9) at=299n
meas tran e19 find v(vcan9) at=400n
let st[9] = 1000*(e19 - e09)
meas tran e010 find v(vcan10) at=299n
meas tran e110 find v(vcan10) at=400n
let st[10] = 1000*(e110 - e010)
meas tran e011 find v(vcan11) at=299n
meas tran e111 find v(vcan11) at=400n
let st[11] = 1000*(e111 - e011)
meas tran e012 find v(vcan12) at=299n
meas tran e112 find v(vcan12) at=400n
let st[12] = 1000*(e112 - e012)
meas tran e013 find v(vcan13) at=299n
meas tran e113 find v(vcan13) at=400n
let st[13] = 1000*(e113 - e013)
meas tran e014 find v(vcan14) at=299n
meas tran e114 find v(vcan14) at=400n
let st[14] = 1000*(e114 - e014)
meas tran e015 find v(vcan15) at=299n
meas tran e115 find v(vcan15) at=400n
let st[15] = 1000*(e115 - e015)
meas tran e016 find v(vcan16) at=299n
meas tran e116 find v(vcan16) at=400n
let st[16] = 1000*(e116 - e016)
meas tran e017 find v(vcan17) at=299n
meas tran e117 find v(vcan17) at=400n
let st[17] = 1000*(e117 - e017)
meas tran e018 find v(vcan18) at=299n
meas tran e118 find v(vcan18) at=400n
let st[18] = 1000*(e118 - e018)
meas tran e019 find v(vcan19) at=299n
meas tran e119 find v(vcan19) at=400n
let st[19] = 1000*(e119 - e019)
let en_step_mean_mv = mean(st)
let en_step_sigma_mv = sqrt(mean((st-en_step_mean_mv)*(st-en_step_mean_mv)))
let en_step_max_mv = vecmax(abs(st))
print en_step_mean_mv en_step_sigma_mv en_step_max_mv
print st
rusage all
.endc
