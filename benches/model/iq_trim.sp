* iq_trim: zq_iqbuf's duty and skew trims, for the model's fit (benches/model.py).
* As benches/unit/iqbuf_trim.sp (4.5 GHz, 15 ps edges, a kit INVx8 receiver
* and 20 fF on outp and outn, 200 steps a cycle, 8 cycles a run, edges in
* cycles 5 and 6), at one code pair a run: benches/model.py runs duty codes
* 0, 32, 63 (skew 16) and skew codes 0, 31 (duty 32) side by side, with the
* codes in place of DCODE and SCODE and the instance line from the cell's
* ports in place of X_IQBUF.
* Prints duty_pct (outp's high time over its period, %) and dly_mean (the
* mean of outp's rising and falling delays behind inp, ps).
.param tper=222.222p dcode=$DCODE scode=$SCODE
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
$X_IQBUF
Cwp outp 0 20f
Cwn outn 0 20f
Xrp 0 vdr outp rp INVx8_ASAP7_75t_L
Xrn 0 vdr outn rn INVx8_ASAP7_75t_L
.control
option method=trap
let tp = 222.222e-12
tran 1.11111p 1.8n 0 1.11111p
let vhv = v(vh)[0]
meas tran tr5 when v(outp)=$&vhv rise=5
meas tran tr6 when v(outp)=$&vhv rise=6
meas tran tf5 when v(outp)=$&vhv fall=1 td=$&tr5
let duty_pct = 100*(tf5-tr5)/(tr6-tr5)
let t0 = tr5 - tp
meas tran ti5 when v(inp)=$&vhv rise=1 td=$&t0
meas tran tif when v(inp)=$&vhv fall=1 td=$&ti5
let dly_mean = 0.5e12*(tr5-ti5+tf5-tif)
print duty_pct dly_mean
rusage all
.endc
