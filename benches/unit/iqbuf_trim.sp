* iqbuf_trim: zq_iqbuf at 4.5 GHz with a kit INVx8 receiver and 20 fF on
* outp and outn.  Duty of outp and the mean 50 % delay (inp to outp) at duty
* codes 0 31 32 33 63 (skew 16) and skew codes 0 15 16 17 31 (duty 32).
* 200 steps a cycle, 8 cycles a run, edges measured in cycles 5 and 6.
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
* one run: duty of outp, duty of outn, rise/fall delay inp->outp, outn-outp crossing offsets
let ddut = vector(64)
let smean = vector(32)
foreach dc 0 31 32 33 63
  alterparam dcode=$dc
  alterparam scode=16
  reset
  tran 1.11111p 1.8n 0 1.11111p
  let vhv = v(vh)[0]
  meas tran tr5 when v(outp)=$&vhv rise=5
  meas tran tr6 when v(outp)=$&vhv rise=6
  meas tran tf5 when v(outp)=$&vhv fall=1 td=$&tr5
  let tq1 = tr5 - 50p
  meas tran tnf when v(outn)=$&vhv fall=1 td=$&tq1
  let tq2 = tf5 - 50p
  meas tran tnr when v(outn)=$&vhv rise=1 td=$&tq2
  let t0 = tr5 - tp
  meas tran ti5 when v(inp)=$&vhv rise=1 td=$&t0
  meas tran tif when v(inp)=$&vhv fall=1 td=$&ti5
  let duty_pct_dt{$dc} = 100*(tf5-tr5)/(tr6-tr5)
  let dly_rise_dt{$dc} = 1e12*(tr5-ti5)
  let dly_fall_dt{$dc} = 1e12*(tf5-tif)
  let dly_mean_dt{$dc} = 0.5*(dly_rise_dt{$dc}+dly_fall_dt{$dc})
  let xoffr_dt{$dc} = 1e12*(tnf-tr5)
  let xofff_dt{$dc} = 1e12*(tnr-tf5)
  let ddut[$dc] = duty_pct_dt{$dc}
  print duty_pct_dt{$dc} dly_rise_dt{$dc} dly_fall_dt{$dc} dly_mean_dt{$dc} xoffr_dt{$dc} xofff_dt{$dc}
end
foreach sc 0 15 16 17 31
  alterparam dcode=32
  alterparam scode=$sc
  reset
  tran 1.11111p 1.8n 0 1.11111p
  let vhv = v(vh)[0]
  meas tran tr5 when v(outp)=$&vhv rise=5
  meas tran tr6 when v(outp)=$&vhv rise=6
  meas tran tf5 when v(outp)=$&vhv fall=1 td=$&tr5
  let t0 = tr5 - tp
  meas tran ti5 when v(inp)=$&vhv rise=1 td=$&t0
  meas tran tif when v(inp)=$&vhv fall=1 td=$&ti5
  let duty_pct_sk{$sc} = 100*(tf5-tr5)/(tr6-tr5)
  let dly_mean_sk{$sc} = 0.5e12*(tr5-ti5+tf5-tif)
  let smean[$sc] = dly_mean_sk{$sc}
  print duty_pct_sk{$sc} dly_mean_sk{$sc}
end
* steps and ranges from the runs above
let duty_step_31_32_pct = ddut[32] - ddut[31]
let duty_step_32_33_pct = ddut[33] - ddut[32]
let duty_range_pct = ddut[63] - ddut[0]
let duty_down_pct = ddut[32] - ddut[0]
let duty_up_pct = ddut[63] - ddut[32]
let skew_step_15_16_ps = smean[16] - smean[15]
let skew_step_16_17_ps = smean[17] - smean[16]
let skew_range_ps = smean[31] - smean[0]
let skew_down_ps = smean[16] - smean[0]
let skew_up_ps = smean[31] - smean[16]
print duty_step_31_32_pct duty_step_32_33_pct duty_range_pct duty_down_pct duty_up_pct
print skew_step_15_16_ps skew_step_16_17_ps skew_range_ps skew_down_ps skew_up_ps
* power at 4 GHz, nominal codes: buffer (vdd) and the two receivers (vdr)
alterparam tper=250p
alterparam dcode=32
alterparam scode=16
reset
tran 1.25p 2n 0 1.25p
meas tran ibuf avg i(vdd) from=1n to=2n
meas tran irec avg i(vdr) from=1n to=2n
let vddv = 2*v(vh)[0]
let iqbuf_power_4g_uw = -1e6*ibuf*vddv
let receivers_power_4g_uw = -1e6*irec*vddv
print iqbuf_power_4g_uw receivers_power_4g_uw
rusage all
.endc
