* zq_rdelay on ring stage 1 (as its load), ring at the 4.0 GHz band at tt
* (band 4, picked by benches/osc.py at tt), vctrl, vtrk and vcan0 at vmid.
* The other stages carry one zq_dcell input each.  Prints the ring
* frequency and the delay from the tap to outp/outn against a quarter
* period (rising and falling edges averaged, four cycles after 2 ns).
.include $ROOT/analog/zq_ring.sp
.include $ROOT/analog/zq_rdelay.sp
Vring vddring 0 {vddring}
Vq vddq 0 {vdd}
Vc vc 0 {vdd/2}
Vt vtrk 0 {vdd/2}
Vcan vcan0 0 {vdd/2}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XRD vddq 0 p1 n1 tp tn op on vc vtrk vcan0 b0 b1 b2 b3 zq_rdelay
XL2 vddq 0 p2 n2 lp2 ln2 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL3 vddq 0 p3 n3 lp3 ln3 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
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
tran 5p 3.2n 0 5p
let dr = v(p0) - v(n0)
let dt = v(tp) - v(tn)
let dq = v(op) - v(on)
meas tran t1 when dr=0 rise=1 td=2n
meas tran t2 when dr=0 rise=4 td=2n
let f_ghz = 3/(t2 - t1)/1e9
let acc = 0
let k = 1
while k <= 4
 meas tran tri when dt=0 rise=$&k td=2n
 let tr = tri
 meas tran tro when dq=0 rise=1 td=$&tr
 meas tran tfi when dt=0 fall=$&k td=2n
 let tf = tfi
 meas tran tfo when dq=0 fall=1 td=$&tf
 let acc = acc + (tro - tri) + (tfo - tfi)
 let k = k + 1
end
let rdelay_ps = acc/8*1e12
let quarter_ps = (t2 - t1)/3/4*1e12
let rdelay_over_quarter = rdelay_ps/quarter_ps
print f_ghz rdelay_ps quarter_ps rdelay_over_quarter
rusage all
.endc
