* zq_vga's gain against its clock's frequency: one transient, the ring-rate
* clock (ckp / ckn, full swing, tanh-shaped edges of about a twentieth of
* the period) at 2, 3, 4, 5 and 6 GHz in turn, code 32, nb from zq_bias,
* vcan0 from nb through zq_core's RC.  Each frequency holds long enough for
* the switched-capacitor reference to settle (2 GHz from the .op's stopped
* state: 0-100 ns; 3 GHz 100-160; 4 GHz 160-220; 5 GHz 220-270; 6 GHz
* 270-320 ns); in the last 10 ns of each, +1 mV then -1 mV at the input and
* G = the difference of vo's means over the last 2.5 ns of each half / 2 mV.
* Figures: g_2g .. g_6g, gpf_2g .. gpf_6g (G per GHz), and gpf_dev_pct, the
* largest deviation of G per GHz from its mean over the five.  Each segment
* holds a whole number of cycles, and the clock's phase runs on without a jump.
Vdd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Rv nb vc0 {20k*rfac}
Cv vc0 0 {2p*cfac}
Vcm cm 0 {vdd/2}
Bd vd 0 V = (time > 90n && time < 95n) || (time > 150n && time < 155n) || (time > 210n && time < 215n) || (time > 260n && time < 265n) || (time > 310n && time < 315n) ? 1m : (time > 95n && time < 100n) || (time > 155n && time < 160n) || (time > 215n && time < 220n) || (time > 265n && time < 270n) || (time > 315n && time < 320n) ? -1m : 0
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Ven en 0 {vdd}
Vg5 g5 0 {vdd}
Bph ph 0 V = time < 100n ? 2e9*time : time < 160n ? 200 + 3e9*(time - 100n) : time < 220n ? 380 + 4e9*(time - 160n) : time < 270n ? 620 + 5e9*(time - 220n) : 870 + 6e9*(time - 270n)
Bckp ckp 0 V = 0.5*v(vdd)*(1 + tanh(8*sin(2*pi*v(ph))))
Bckn ckn 0 V = 0.5*v(vdd)*(1 - tanh(8*sin(2*pi*v(ph))))
Xv vdd 0 inp inn vcan vc0 0 0 0 0 0 g5 en nb ckp ckn zq_vga
Cl vcan 0 40f
Cw_vc0 vc0 0 {cwire}
Cw_nb nb 0 {cwire}
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
Cw_ph ph 0 {cwire}
.control
option method=trap
tran 5p 320n 0 5p
meas tran p2 avg v(xv.vo) from=92.5n to=95n
meas tran m2 avg v(xv.vo) from=97.5n to=100n
meas tran p3 avg v(xv.vo) from=152.5n to=155n
meas tran m3 avg v(xv.vo) from=157.5n to=160n
meas tran p4 avg v(xv.vo) from=212.5n to=215n
meas tran m4 avg v(xv.vo) from=217.5n to=220n
meas tran p5 avg v(xv.vo) from=262.5n to=265n
meas tran m5 avg v(xv.vo) from=267.5n to=270n
meas tran p6 avg v(xv.vo) from=312.5n to=315n
meas tran m6 avg v(xv.vo) from=317.5n to=320n
let g_2g = (p2 - m2)/2m
let g_3g = (p3 - m3)/2m
let g_4g = (p4 - m4)/2m
let g_5g = (p5 - m5)/2m
let g_6g = (p6 - m6)/2m
let gpf_2g = g_2g/2
let gpf_3g = g_3g/3
let gpf_4g = g_4g/4
let gpf_5g = g_5g/5
let gpf_6g = g_6g/6
let gv = vector(5)
compose gv values $&gpf_2g $&gpf_3g $&gpf_4g $&gpf_5g $&gpf_6g
let gm = mean(gv)
let gpf_dev_pct = 100*vecmax(abs(gv/gm - 1))
print g_2g g_3g g_4g g_5g g_6g
print gpf_2g gpf_3g gpf_4g gpf_5g gpf_6g gpf_dev_pct
rusage all
.endc
