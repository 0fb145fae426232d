* iqbuf_dnl: every duty code 0..63 (skew 16) and every skew code 0..31 (duty 32) of zq_iqbuf at 4.5 GHz with a kit INVx8 receiver and 20 fF on
* with the kit receiver and 20 fF on each output; prints the largest step,
* the smallest step (monotonic if > 0) and the range of each trim.
.param tper=222.222p fin=4.5g dcode=32 scode=16
.param tedge=15p
$RECEIVER
Vdd vdd 0 {vdd}
Vdr vdr 0 {vdd}
Vh vh 0 {vdd/2}
Vinp inp 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tper/2-tedge} {tper})
Vinn inn 0 PULSE({vdd} 0 0 {tedge} {tedge} {tper/2-tedge} {tper})
Vdt0 dt0 0 {vdd*(floor(dcode/1)-2*floor(dcode/2))}
Vdt1 dt1 0 {vdd*(floor(dcode/2)-2*floor(dcode/4))}
Vdt2 dt2 0 {vdd*(floor(dcode/4)-2*floor(dcode/8))}
Vdt3 dt3 0 {vdd*(floor(dcode/8)-2*floor(dcode/16))}
Vdt4 dt4 0 {vdd*(floor(dcode/16)-2*floor(dcode/32))}
Vdt5 dt5 0 {vdd*(floor(dcode/32)-2*floor(dcode/64))}
Vsk0 sk0 0 {vdd*(floor(scode/1)-2*floor(scode/2))}
Vsk1 sk1 0 {vdd*(floor(scode/2)-2*floor(scode/4))}
Vsk2 sk2 0 {vdd*(floor(scode/4)-2*floor(scode/8))}
Vsk3 sk3 0 {vdd*(floor(scode/8)-2*floor(scode/16))}
Vsk4 sk4 0 {vdd*(floor(scode/16)-2*floor(scode/32))}
Xb vdd 0 inp inn outp outn dt0 dt1 dt2 dt3 dt4 dt5 sk0 sk1 sk2 sk3 sk4 zq_iqbuf
Cwp outp 0 20f
Cwn outn 0 20f
Xrp 0 vdr outp rp INVx8_ASAP7_75t_L
Xrn 0 vdr outn rn INVx8_ASAP7_75t_L
.control
set num_threads=1
option method=trap
let tp = 222.222e-12
let dcodes = vector(64)
let dduty = vector(64)
let dmean = vector(64)
let scodes = vector(32)
let sdly = vector(32)
let sduty = vector(32)
let k = 0
while k < 96
  if k < 64
    let dc = k
    let sc = 16
  else
    let dc = 32
    let sc = k - 64
  end
  alterparam dcode = $&dc
  alterparam scode = $&sc
  reset
  tran 1.11111p 1.8n 0 1.11111p
  let vhv = v(vh)[0]
  meas tran tr5 when v(outp)=$&vhv rise=5
  let t0 = tr5 - tp
  meas tran ti5 when v(inp)=$&vhv rise=1 td=$&t0
  meas tran tif when v(inp)=$&vhv fall=1 td=$&ti5
  meas tran tpr when v(outp)=$&vhv rise=1 td=$&ti5
  meas tran tpf when v(outp)=$&vhv fall=1 td=$&tif
  let duty = 50 + 100*((tpf-tif)-(tpr-ti5))/tp
  let mdl = 0.5e12*((tpf-tif)+(tpr-ti5))
  if k < 64
    let dduty[k] = duty
    let dmean[k] = mdl
  else
    let sduty[k-64] = duty
    let sdly[k-64] = mdl
  end
  let k = k + 1
end
let dstep = dduty[1,63] - dduty[0,62]
let sstep = sdly[1,31] - sdly[0,30]
let duty_min_pct = dduty[0]
let duty_max_pct = dduty[63]
let duty_code32_pct = dduty[32]
let duty_step_max_pct = maximum(dstep)
let duty_step_min_pct = minimum(dstep)
let duty_mean_shift_ps = maximum(dmean) - minimum(dmean)
let skew_range_ps = sdly[31] - sdly[0]
let skew_step_max_ps = maximum(sstep)
let skew_step_min_ps = minimum(sstep)
let skew_duty_change_pct = maximum(sduty) - minimum(sduty)
print duty_min_pct duty_max_pct duty_code32_pct duty_step_max_pct duty_step_min_pct duty_mean_shift_ps
print skew_range_ps skew_step_max_ps skew_step_min_ps skew_duty_change_pct
print dduty > dnl_duty.txt
print sdly > dnl_skew.txt
rusage all
.endc
