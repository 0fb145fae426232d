* det_gain: the two detectors' gains, for the model's fit (benches/model.py).
* Synthetic I and Q at 4.5 GHz (15 ps edges, ideal sources), as xorpd_lin and
* dutydet_lin: zq_xorpd with sel = 0 and Q 3 ps late (mean skew +3 ps, 50 %
* duty), zq_xorpd with sel = 1 and I 49 % / Q 51 % (zero mean skew),
* zq_dutydet at 48 % and at 52 %. The instance lines come from each cell's
* port list ($X_...; a swap port is tied to 0). Output = mean of
* outp - outn over the last 10 cycles of 36 ns (four of the xorpd's slowest
* time constants, 2 % short of settled); the RC nodes start at vdd/2.
.param tper=222.222p tedge=15p
Vdd vdd 0 {vdd}
Vsel1 sel1 0 {vdd}
* I: 50 %; Q: 50 % and T/4 + 3 ps later
Vi ia 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
Vib iba 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {0.5*tper-tedge} {tper})
Vq qa 0 PULSE(0 {vdd} {1.25*tper+3p} {tedge} {tedge} {0.5*tper-tedge} {tper})
Vqb qba 0 PULSE({vdd} 0 {1.25*tper+3p} {tedge} {tedge} {0.5*tper-tedge} {tper})
* I 49 %, Q 51 %, centred so that the mean skew is zero
Vi2 ib 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {0.49*tper-tedge} {tper})
Vib2 ibb 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {0.49*tper-tedge} {tper})
Vq2 qb 0 PULSE(0 {vdd} {1.25*tper-0.01*tper} {tedge} {tedge} {0.51*tper-tedge} {tper})
Vqb2 qbb 0 PULSE({vdd} 0 {1.25*tper-0.01*tper} {tedge} {tedge} {0.51*tper-tedge} {tper})
* 48 % and 52 % clocks and their complements
Vd48 d48 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {0.48*tper-tedge} {tper})
Vd48b d48b 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {0.48*tper-tedge} {tper})
Vd52 d52 0 PULSE(0 {vdd} {tper} {tedge} {tedge} {0.52*tper-tedge} {tper})
Vd52b d52b 0 PULSE({vdd} 0 {tper} {tedge} {tedge} {0.52*tper-tedge} {tper})
$X_XORPD_A
$X_XORPD_B
$X_DUTY_48
$X_DUTY_52
.ic v(oap)={vdd/2} v(oan)={vdd/2} v(obp)={vdd/2} v(obn)={vdd/2} v(o48p)={vdd/2} v(o48n)={vdd/2} v(o52p)={vdd/2} v(o52n)={vdd/2}
.control
option method=trap
tran 2.22222p 36n 0 2.22222p uic
let dxa = v(oap) - v(oan)
let dxb = v(obp) - v(obn)
let dd48 = v(o48p) - v(o48n)
let dd52 = v(o52p) - v(o52n)
meas tran xor_sel0_p3ps avg dxa from=33.7778n to=36n
meas tran xor_sel1_i49q51 avg dxb from=33.7778n to=36n
meas tran duty_d48 avg dd48 from=33.7778n to=36n
meas tran duty_d52 avg dd52 from=33.7778n to=36n
print xor_sel0_p3ps xor_sel1_i49q51 duty_d48 duty_d52
rusage all
.endc
