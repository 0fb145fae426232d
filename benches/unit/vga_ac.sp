* zq_vga into the vcan inputs of the I and Q zq_dcell (as in zq_core), nb
* from zq_bias, vcan0 from nb through zq_core's RC, its ring-rate clock
* (ckp / ckn, 4 GHz, full swing, 15.6 ps edges).  .ac cannot see the
* switched-capacitor reference, so this is a transient with lock-in fits
* (integrals of vcan x sin and cos over whole cycles, phase against the
* input difference):
*   100-110 ns  code 32, no input: the clock's ripple on vcan (ripple_pp_mv,
*               and its amplitude at the clock and twice it, ripple_fck_mv,
*               ripple_2fck_mv)
*   110-135 ns  code 32, 1 mV at 100 MHz: g32_100m, ph32_100m_deg (115-135)
*   135-160 ns  code 0:  g0_100m, ph0_100m_deg (140-160)
*   160-185 ns  code 63: g63_100m, ph63_100m_deg (165-185)
*   185-210 ns  code 32, 1 mV at 400 MHz: g32_400m_rel (gain over that at
*               100 MHz: above 1 is peaking), ph32_400m_deg (190-210)
*   from 210 ns the clock stops (ckp high, ckn low: the ring stopped); code
*               32, 1 mV at 100 MHz: g_stop_100m over 340-360 ns and its
*               ratio to g32_100m (g_stop_ratio: the gain must fall, never
*               latch high)
.param fck=4g
Vdd vdd 0 {vdd}
Xb vdd 0 vdd nb pb zq_bias
Rv nb vc0 {20k*rfac}
Cv vc0 0 {2p*cfac}
Vcm cm 0 {vdd/2}
Bd vd 0 V = time < 110n ? 0 : time < 185n ? 1m*sin(2*pi*1e8*(time - 110n)) : time < 210n ? 1m*sin(2*pi*4e8*(time - 185n)) : 1m*sin(2*pi*1e8*(time - 210n))
Ep inp cm vd 0 0.5
En inn cm vd 0 -0.5
Ven en 0 {vdd}
Vg0 g0 0 pwl(0 0 160n 0 160.01n {vdd} 185n {vdd} 185.01n 0)
Vg1 g1 0 pwl(0 0 160n 0 160.01n {vdd} 185n {vdd} 185.01n 0)
Vg2 g2 0 pwl(0 0 160n 0 160.01n {vdd} 185n {vdd} 185.01n 0)
Vg3 g3 0 pwl(0 0 160n 0 160.01n {vdd} 185n {vdd} 185.01n 0)
Vg4 g4 0 pwl(0 0 160n 0 160.01n {vdd} 185n {vdd} 185.01n 0)
Vg5 g5 0 pwl(0 {vdd} 135n {vdd} 135.01n 0 160n 0 160.01n {vdd})
Vcka cka 0 pulse(0 {vdd} 0 {0.0625/fck} {0.0625/fck} {0.4375/fck} {1/fck})
Vckb ckb 0 pulse({vdd} 0 0 {0.0625/fck} {0.0625/fck} {0.4375/fck} {1/fck})
Bckp ckp 0 V = time < 210n ? v(cka) : v(vdd)
Bckn ckn 0 V = time < 210n ? v(ckb) : 0
Xv vdd 0 inp inn vcan vc0 g0 g1 g2 g3 g4 g5 en nb ckp ckn zq_vga
* the load of vcan in zq_core: the vcan inputs of the I and Q delay cells
Vhi hi 0 {vdd}
Vmd md 0 {vdd/2}
Xdi vdd 0 hi 0 dip din md md vcan 0 0 0 0 0 zq_dcell
Xdq vdd 0 0 hi dqp dqn md md vcan 0 0 0 0 0 zq_dcell
Cw_vc0 vc0 0 {cwire}
Cw_nb nb 0 {cwire}
Cw_vcan vcan 0 {cwire}
Cw_dip dip 0 {cwire}
Cw_din din 0 {cwire}
Cw_dqp dqp 0 {cwire}
Cw_dqn dqn 0 {cwire}
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
.control
option method=trap
tran 5p 360n 0 5p
* lock-in: amplitude (V) and phase (degrees) of vcan at f over [t1, t2],
* phase against sin(2 pi f (t - t0))
let w1 = 2*pi*1e8
let w4 = 2*pi*4e8
let s1 = v(vcan)*sin(w1*(time - 110n))
let c1 = v(vcan)*cos(w1*(time - 110n))
meas tran a1 integ s1 from=115n to=135n
meas tran b1 integ c1 from=115n to=135n
let g32_100m = 2*sqrt(a1^2 + b1^2)/20n/1m
let ph32_100m_deg = 180/pi*cph(a1 + j(b1))
meas tran a0 integ s1 from=140n to=160n
meas tran b0 integ c1 from=140n to=160n
let g0_100m = 2*sqrt(a0^2 + b0^2)/20n/1m
let ph0_100m_deg = 180/pi*cph(a0 + j(b0))
meas tran a63 integ s1 from=165n to=185n
meas tran b63 integ c1 from=165n to=185n
let g63_100m = 2*sqrt(a63^2 + b63^2)/20n/1m
let ph63_100m_deg = 180/pi*cph(a63 + j(b63))
let s4 = v(vcan)*sin(w4*(time - 185n))
let c4 = v(vcan)*cos(w4*(time - 185n))
meas tran a4 integ s4 from=190n to=210n
meas tran b4 integ c4 from=190n to=210n
let g32_400m_rel = 2*sqrt(a4^2 + b4^2)/20n/1m/g32_100m
let ph32_400m_deg = 180/pi*cph(a4 + j(b4))
let s2 = v(vcan)*sin(w1*(time - 210n))
let c2 = v(vcan)*cos(w1*(time - 210n))
meas tran as integ s2 from=340n to=360n
meas tran bs integ c2 from=340n to=360n
let g_stop_100m = 2*sqrt(as^2 + bs^2)/20n/1m
let g_stop_ratio = g_stop_100m/g32_100m
print g32_100m ph32_100m_deg g0_100m ph0_100m_deg g63_100m ph63_100m_deg
print g32_400m_rel ph32_400m_deg g_stop_100m g_stop_ratio
* the clock's ripple on vcan with no input
meas tran ripple_pp pp v(vcan) from=100n to=110n
let ripple_pp_mv = 1000*ripple_pp
let wk = 2*pi*4e9
let sk = v(vcan)*sin(wk*time)
let ck = v(vcan)*cos(wk*time)
meas tran ak integ sk from=100n to=110n
meas tran bk integ ck from=100n to=110n
let ripple_fck_mv = 1000*2*sqrt(ak^2 + bk^2)/10n
let sk2 = v(vcan)*sin(2*wk*time)
let ck2 = v(vcan)*cos(2*wk*time)
meas tran ak2 integ sk2 from=100n to=110n
meas tran bk2 integ ck2 from=100n to=110n
let ripple_2fck_mv = 1000*2*sqrt(ak2^2 + bk2^2)/10n
print ripple_pp_mv ripple_fck_mv ripple_2fck_mv
rusage all
.endc
