* S1: the replica's delay and the mixer's mean current against vrep, the
* input of the slow delay loop (zq_oscan's integrator output, on the vcan
* legs of zq_rdelay's two k=4 cells).  zq_rdelay on ring stage 1 (as its
* load), zq_mixer on its outputs (LO on the tap, RF on outp/outn) with its
* outputs held by two sources at the TIA's input level vif (vdd/2 unless the
* .param below is changed), the ring's other stages loaded by one k=1
* zq_dcell each; vctrl and vtrk at vmid; the quiet rail (loads, replica,
* bias) at qr x vdd; vcan0 from the bias as in zq_core; vrep = vcan0 + a
* source's offset.
* For each band that 3.5, 4.0 or 4.5 GHz selects at this corner (the bands
* of benches/canc_gain.py at vmid, read from the corner's vdd: tt 7 5 4 3,
* ss 3 2 0, ff 14 13 10 9 7 6) and each vrep offset of the list dvl below:
* the ring's frequency, the delay from the tap to outp/outn against a
* quarter period (both edges, four cycles after 1.6 ns), the two k=4 stages
* (tap -> d1, d1 -> out), and the mixer's mean output current into the TIA's
* inputs, i(ifp) - i(ifn) over the same four tap cycles (uA; negative:
* current pulled out of ifp, so the TIA's outp - outn falls).  Then per band
* the null: the vrep offset where that current crosses zero (linear between
* the two points around it, then one secant step with a run at that
* offset), the replica's delay there against T/4, and the slopes there
* (uA/mV of current, ps/V of replica delay).  Trap, 2.5 ps steps.
.param qr=1 vif={vdd/2}
.include $ROOT/analog/zq_ring.sp
.include $ROOT/analog/zq_rdelay.sp
Vring vddring 0 {vddring}
Vq vddq 0 {vdd*qr}
Vrd vddrd 0 {vdd*qr}
Vc vc 0 {vdd/2}
Vt vtrk 0 {vdd/2}
* vcan0 as zq_core makes it: the bias unit's gate nb through zq_vcref
Xb vddq 0 vddq nb pb zq_bias
Xvcr nb 0 vcan0 0 vddq zq_vcref
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_vcan0 vcan0 0 {cwire}
* vrep: vcan0 plus the offset under test
Vrep vrep vcan0 0
Cw_vrep vrep 0 {cwire}
Vifp ifp 0 {vif}
Vifn ifn 0 {vif}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XRD vddrd 0 p1 n1 tp tn op on vc vtrk vcan0 vrep b0 b1 b2 b3 zq_rdelay
XL2 vddq 0 p2 n2 lp2 ln2 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL3 vddq 0 p3 n3 lp3 ln3 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
Xmix tp tn op on ifp ifn 0 zq_mixer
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
let vrg = v(vddring)
let vc0 = v(vcan0)
set vdv = "$&vdq"
set vrv = "$&vrg"
set vc0v = "$&vc0"
setplot const
let vd = $vdv
let vr = $vrv
let vcz = $vc0v
echo "vcan0 = $&vcz"
* the bands for 3.5 / 4.0 / 4.5 GHz at this corner, from vddring
compose bands values 7 5 4 3
if vr < 0.69
 compose bands values 3 2 0
end
if vr > 0.72
 compose bands values 14 13 10 9 7 6
end
* vrep offsets from vcan0 (V); -0.36 V is near vrep = 0 (the start).
* (compose would read a list of negative numbers as one difference)
let dvl = vector(7)
let dvl[0] = -0.36
let dvl[1] = -0.1
let dvl[2] = -0.05
let dvl[3] = 0
let dvl[4] = 0.05
let dvl[5] = 0.1
let dvl[6] = 0.2
let nb = length(bands)
let nv = length(dvl)
let jb = 0
while jb < nb
 let bb = bands[jb]
 let x0 = vd*(bb - 2*floor(bb/2))
 let x1 = vd*(floor(bb/2) - 2*floor(bb/4))
 let x2 = vd*(floor(bb/4) - 2*floor(bb/8))
 let x3 = vd*floor(bb/8)
 alter vb0 dc = $&x0
 alter vb1 dc = $&x1
 alter vb2 dc = $&x2
 alter vb3 dc = $&x3
 let cur = vector(nv + 1)
 let dly = vector(nv + 1)
 let dvx = vector(nv + 1)
 let qq = 0
 let jv = 0
 while jv <= nv
  if jv < nv
   let dv = dvl[jv]
  else
*  the secant step: linear between the two points around the zero crossing
   let dv = dvl[0]
   let k = 0
   while k < nv - 1
    if cur[k]*cur[k+1] <= 0
     let dv = dvl[k] - cur[k]*(dvl[k+1] - dvl[k])/(cur[k+1] - cur[k])
     let ka = k
    end
    let k = k + 1
   end
  end
  let dvx[jv] = dv
  alter vrep dc = $&dv
  tran 2.5p 3.2n 0 2.5p
  let dr = v(p0) - v(n0)
  let dt = v(tp) - v(tn)
  let d1 = v(xrd.d1p) - v(xrd.d1n)
  let dq = v(op) - v(on)
  let idf = i(vifp) - i(vifn)
  meas tran t1 when dr=0 rise=1 td=1.6n
  meas tran t2 when dr=0 rise=4 td=1.6n
  let per = (t2 - t1)/3
  let a1 = 0
  let a2 = 0
  let k = 1
  while k <= 4
   meas tran tri when dt=0 rise=$&k td=1.6n
   meas tran tr1 when d1=0 rise=1 td=$&tri
   meas tran tro when dq=0 rise=1 td=$&tr1
   meas tran tfi when dt=0 fall=$&k td=1.6n
   meas tran tf1 when d1=0 fall=1 td=$&tfi
   meas tran tfo when dq=0 fall=1 td=$&tf1
   let a1 = a1 + (tr1 - tri) + (tf1 - tfi)
   let a2 = a2 + (tro - tr1) + (tfo - tf1)
   let k = k + 1
  end
  meas tran ta when dt=0 rise=1 td=1.6n
  meas tran tb when dt=0 rise=5 td=1.6n
  meas tran im avg idf from=ta to=tb
  let fg = 1e-9/per
  let qp = per/4*1e12
  let dl = (a1 + a2)/8*1e12
  let s1 = a1/8*1e12
  let s2 = a2/8*1e12
  let rr = dl/qp
  let iu = im*1e6
  let cur[jv] = iu
  let dly[jv] = dl
  let qq = qp
  let vv = dv
  echo "# band $&bb vrep-vcan0 $&vv V: f $&fg GHz, T/4 $&qp ps, tap-to-out $&dl ps ($&rr of T/4), stages $&s1 / $&s2 ps, mixer $&iu uA"
  echo "f_b$&bb""_$&jv = $&fg"
  echo "dly_b$&bb""_$&jv = $&dl"
  echo "ratio_b$&bb""_$&jv = $&rr"
  echo "st1_b$&bb""_$&jv = $&s1"
  echo "st2_b$&bb""_$&jv = $&s2"
  echo "imix_b$&bb""_$&jv = $&iu"
  destroy all
  let jv = jv + 1
 end
* secant: the run at the interpolated offset and the nearer bracketing point
 let ia = cur[nv]
 let va = dvx[nv]
 let kb = ka
 if abs(dvl[ka+1] - va) < abs(dvl[ka] - va)
  let kb = ka + 1
 end
 let ib = cur[kb]
 let vb = dvl[kb]
 let vnull = va - ia*(vb - va)/(ib - ia)
 let g_ua_mv = (ib - ia)/(vb - va)/1000
 let kd_ps_v = (dly[kb] - dly[nv])/(vb - va)
 let dnull = dly[nv] + kd_ps_v*(vnull - va)
 let rnull = dnull/qq
 echo "vnull_b$&bb = $&vnull"
 echo "ratio_null_b$&bb = $&rnull"
 echo "g_ua_per_mv_b$&bb = $&g_ua_mv"
 echo "kd_ps_per_v_b$&bb = $&kd_ps_v"
 let jb = jb + 1
end
rusage all
.endc
