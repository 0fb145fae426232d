* Option, not the design: zq_rdelay with a fourth cell as padding.  The
* second k=4 stage's pad (Cp2, 120 fF, ideal) is split into a k=4 zq_dcell
* input (a cell whose outputs carry only their own load) and a smaller ideal
* capacitor CP2R, so that most of that stage's load is transistor input, as a
* ring stage's is.  Same bench as benches/unit/rdelay_quarter.sp, bands 0, 1,
* 4 and 11 only (the 4.0 GHz bands of ss, tt and ff).
.subckt zq_rdelay_pc vdd vss inp inn tapp tapn outp outn vc vtrk vcan0 b0 b1 b2 b3
Xtap vdd vss inp inn tapp tapn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xd1 vdd vss tapp tapn d1p d1n vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell k=4
Xd2 vdd vss d1p d1n outp outn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell k=4
Xpad vdd vss outp outn pp pn vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell k=4
Cp1p d1p vss {6.5f*cfac}
Cp1n d1n vss {6.5f*cfac}
Cp2p outp vss {CP2R*cfac}
Cp2n outn vss {CP2R*cfac}
Cw_d1p d1p vss {cwire}
Cw_d1n d1n vss {cwire}
Cw_pp pp vss {cwire}
Cw_pn pn vss {cwire}
.ends zq_rdelay_pc
.param CP2R=73f
.include $ROOT/analog/zq_ring.sp
Vring vddring 0 {vddring}
Vq vddq 0 {vdd}
Vrd vddrd 0 {vdd}
Vc vc 0 {vdd/2}
Vt vtrk 0 {vdd/2}
Vcan vcan0 0 {vdd/2}
Vif vif 0 {vdd/2}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XRD vddrd 0 p1 n1 tp tn op on vc vtrk vcan0 b0 b1 b2 b3 zq_rdelay_pc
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
let bands = vector(4)
let bands[1] = 1
let bands[2] = 4
let bands[3] = 11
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
