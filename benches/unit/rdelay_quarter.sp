* zq_rdelay on ring stage 1 (as its load) with zq_mixer on its outputs (LO on
* the tap, RF on outp/outn, IF at a vdd/2 source standing for the TIA's
* virtual ground), the ring's other stages loaded by one k=1 zq_dcell each;
* vctrl and vtrk at vmid, vcan0 from the bias as in zq_core.  Every band: the ring frequency, the delay
* from the tap to outp/outn (both edges, four cycles after 1.6 ns) against a
* quarter period, the two replica stages (tap -> d1, d1 -> out) against the
* ring's mean stage delay T/8, and the replica's power (its own vdd source,
* which also drives the mixer's RF current).  Figures for the bands nearest
* 3.5, 4.0 and 4.5 GHz.  Trap, 2.5 ps steps (100 a cycle at 4 GHz).
.include $ROOT/analog/zq_ring.sp
.include $ROOT/analog/zq_rdelay.sp
Vring vddring 0 {vddring}
Vq vddq 0 {vdd}
Vrd vddrd 0 {vdd}
Vc vc 0 {vdd/2}
Vt vtrk 0 {vdd/2}
* vcan0 as zq_core makes it: the bias unit's gate nb through zq_vcref (review R3)
Xb vddq 0 vddq nb pb zq_bias
Xvcr nb 0 vcan0 0 vddq zq_vcref
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_vcan0 vcan0 0 {cwire}
Vif vif 0 {vdd/2}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XRD vddrd 0 p1 n1 tp tn op on vc vtrk vcan0 vcan0 b0 b1 b2 b3 zq_rdelay
XL2 vddq 0 p2 n2 lp2 ln2 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL3 vddq 0 p3 n3 lp3 ln3 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
Xmix tp tn op on vif vif 0 zq_mixer
Cw_p0 p0 0 {cwire}
Cw_n0 n0 0 {cwire}
Cw_p1 p1 0 {cwire}
Cw_n1 n1 0 {cwire}
Cw_p2 p2 0 {cwire}
Cw_n2 n2 0 {cwire}
Cw_p3 p3 0 {cwire}
Cw_n3 n3 0 {cwire}
Cw_lp0 lp0 0 {cwire}
Cw_ln0 ln0 0 {cwire}
Cw_lp2 lp2 0 {cwire}
Cw_ln2 ln2 0 {cwire}
Cw_lp3 lp3 0 {cwire}
Cw_ln3 ln3 0 {cwire}
Cw_tp tp 0 {cwire}
Cw_tn tn 0 {cwire}
Cw_op op 0 {cwire}
Cw_on on 0 {cwire}
.control
option method=trap
op
let vdq = v(vddq)
set vdv = "$&vdq"
setplot const
let vd = $vdv
let bands = vector(16)
let nb = length(bands)
let fr = vector(nb)
let rat = vector(nb)
let j = 0
while j < nb
 let bb = bands[j]
 let x0 = vd*(bb - 2*floor(bb/2))
 let x1 = vd*(floor(bb/2) - 2*floor(bb/4))
 let x2 = vd*(floor(bb/4) - 2*floor(bb/8))
 let x3 = vd*floor(bb/8)
 alter vb0 dc = $&x0
 alter vb1 dc = $&x1
 alter vb2 dc = $&x2
 alter vb3 dc = $&x3
 tran 2.5p 4n 0 2.5p
 let dr = v(p0) - v(n0)
 let dt = v(tp) - v(tn)
 let d1 = v(xrd.d1p) - v(xrd.d1n)
 let dq = v(op) - v(on)
 meas tran t1 when dr=0 rise=1 td=1.6n
 meas tran t2 when dr=0 rise=4 td=1.6n
 let per = (t2 - t1)/3
 let a1 = 0
 let a2 = 0
 let k = 1
 while k <= 4
  meas tran tri when dt=0 rise=$&k td=1.6n
  meas tran tr1 when d1=0 rise=1 td=$&tri
  meas tran tro when dq=0 rise=1 td=$&tri
  meas tran tfi when dt=0 fall=$&k td=1.6n
  meas tran tf1 when d1=0 fall=1 td=$&tfi
  meas tran tfo when dq=0 fall=1 td=$&tfi
  let a1 = a1 + (tr1 - tri) + (tf1 - tfi)
  let a2 = a2 + (tro - tr1) + (tfo - tf1)
  let k = k + 1
 end
 meas tran ird avg i(vrd) from=1.6n to=4n
 let fr[j] = 1/per
 let rat[j] = (a1 + a2)/8/(per/4)
 let s1 = a1/8/(per/8)
 let s2 = a2/8/(per/8)
 let pw = -ird*vd*1e3
 let fg = 1e-9/per
 let dl = (a1 + a2)/8*1e12
 let qp = per/4*1e12
 let rr = rat[j]
 echo "# band $&bb: f $&fg GHz, tap-to-out $&dl ps, T/4 $&qp ps, ratio $&rr, stage d1/(T/8) $&s1, d2/(T/8) $&s2, replica $&pw mW"
 destroy all
 let j = j + 1
end
* the bands nearest each target
let t35 = 0
let t40 = 0
let t45 = 0
let e35 = 1e12
let e40 = 1e12
let e45 = 1e12
let j = 0
while j < nb
 if abs(fr[j] - 3.5e9) < e35
  let e35 = abs(fr[j] - 3.5e9)
  let t35 = j
 end
 if abs(fr[j] - 4.0e9) < e40
  let e40 = abs(fr[j] - 4.0e9)
  let t40 = j
 end
 if abs(fr[j] - 4.5e9) < e45
  let e45 = abs(fr[j] - 4.5e9)
  let t45 = j
 end
 let j = j + 1
end
let band_3p5 = bands[t35]
let band_4p0 = bands[t40]
let band_4p5 = bands[t45]
let f_3p5_ghz = fr[t35]/1e9
let f_4p0_ghz = fr[t40]/1e9
let f_4p5_ghz = fr[t45]/1e9
let ratio_3p5 = rat[t35]
let ratio_4p0 = rat[t40]
let ratio_4p5 = rat[t45]
print band_3p5 f_3p5_ghz ratio_3p5 band_4p0 f_4p0_ghz ratio_4p0 band_4p5 f_4p5_ghz ratio_4p5
rusage all
.endc
