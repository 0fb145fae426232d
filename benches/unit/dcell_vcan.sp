* DR-7: one zq_dcell's delay against vcan.  The ring with its loads runs in
* the 4.0 GHz band at tt (band 4, picked by benches/osc.py at tt) with
* vctrl and vtrk at vmid; the load cell on stage 0 (XL0, quiet rail, loaded
* itself by one zq_dcell input) has its own vcan, stepped over vcan0 +- 0.15 V;
* vcan0 from zq_bias through zq_vcref, as in zq_core.
* Its delay is from the v(p0,n0) crossing to the v(lp0,ln0) crossing, rising
* and falling edges averaged, over four cycles after 2 ns.
.include $ROOT/analog/zq_ring.sp
Vring vddring 0 {vddring}
Vq vddq 0 {vdd}
Vc vc 0 {vdd/2}
Vt vtrk 0 {vdd/2}
* vcan0 as zq_core makes it: the bias unit's gate nb through zq_vcref (review R3)
Xb vddq 0 vddq nb pb zq_bias
Xvcr nb 0 vcan0 0 vddq zq_vcref
Cw_nb nb 0 {cwire}
Cw_pb pb 0 {cwire}
Cw_vcan0 vcan0 0 {cwire}
* the load cell's vcan: vcan0 plus an offset
Vcl vcanl vcan0 0
Cw_vcanl vcanl 0 {cwire}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcanl 0 b0 b1 b2 b3 zq_dcell
XL1 vddq 0 p1 n1 lp1 ln1 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL2 vddq 0 p2 n2 lp2 ln2 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL3 vddq 0 p3 n3 lp3 ln3 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XLL vddq 0 lp0 ln0 llp lln vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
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
Cw_lp1 lp1 0 {cwire}
Cw_ln1 ln1 0 {cwire}
Cw_lp2 lp2 0 {cwire}
Cw_ln2 ln2 0 {cwire}
Cw_lp3 lp3 0 {cwire}
Cw_ln3 ln3 0 {cwire}
Cw_llp llp 0 {cwire}
Cw_lln lln 0 {cwire}
.control
option method=trap
foreach dv -0.15 -0.1 -0.05 0 0.05 0.1 0.15
 alter vcl dc = $dv
 tran 5p 3.2n 0 5p
 let din = v(p0) - v(n0)
 let dout = v(lp0) - v(ln0)
 let acc = 0
 let k = 1
 while k <= 4
  meas tran tri when din=0 rise=$&k td=2n
  let tr = tri
  meas tran tro when dout=0 rise=1 td=$&tr
  meas tran tfi when din=0 fall=$&k td=2n
  let tf = tfi
  meas tran tfo when dout=0 fall=1 td=$&tf
  let acc = acc + (tro - tri) + (tfo - tfi)
  let k = k + 1
 end
 let delay_ps = acc/8*1e12
 echo vcan offset $dv
 print delay_ps
 destroy all
end
rusage all
.endc
