* Does m=4 on an X line, or the size parameter k=4, scale a zq_dcell like
* four parallel cells?  A 1 GHz differential square drives (a) one zq_dcell
* with m=4, (b) four zq_dcell in parallel and (c) one zq_dcell with k=4, each
* loaded by 4 x 20 fF; prints the three delays and supply currents.  Band 8,
* controls at vdd/2.
Vq vddq 0 {vdd}
Va vdda 0 {vdd}
Vb vddb 0 {vdd}
Vk vddk 0 {vdd}
Vm vmid 0 {vdd/2}
Vb3 b3 0 {vdd}
Vip ip 0 pulse(0 {vdd} 0.2n 20p 20p 0.48n 1n)
Vin in 0 pulse({vdd} 0 0.2n 20p 20p 0.48n 1n)
XA vdda 0 ip in ap an vmid vmid vmid 0 0 0 0 b3 zq_dcell m=4
XB1 vddb 0 ip in bp bn vmid vmid vmid 0 0 0 0 b3 zq_dcell
XB2 vddb 0 ip in bp bn vmid vmid vmid 0 0 0 0 b3 zq_dcell
XB3 vddb 0 ip in bp bn vmid vmid vmid 0 0 0 0 b3 zq_dcell
XB4 vddb 0 ip in bp bn vmid vmid vmid 0 0 0 0 b3 zq_dcell
XC vddk 0 ip in cp cn vmid vmid vmid 0 0 0 0 b3 zq_dcell k=4
Cap ap 0 80f
Can an 0 80f
Cbp bp 0 80f
Cbn bn 0 80f
Ccp cp 0 80f
Ccn cn 0 80f
.control
option method=trap
tran 2p 3n 0 2p
meas tran ta_in when v(ip)=v(in) rise=2
meas tran ta_out when v(ap)=v(an) rise=2
meas tran tb_out when v(bp)=v(bn) rise=2
meas tran tc_out when v(cp)=v(cn) rise=2
let delay_m4_ps = (ta_out - ta_in)*1e12
let delay_par_ps = (tb_out - ta_in)*1e12
let delay_k4_ps = (tc_out - ta_in)*1e12
meas tran ia avg i(va) from=1n to=3n
meas tran ib avg i(vb) from=1n to=3n
meas tran ic avg i(vk) from=1n to=3n
let cur_ratio = ia/ib
let cur_ratio_k4 = ic/ib
print delay_m4_ps delay_par_ps delay_k4_ps cur_ratio cur_ratio_k4
rusage all
.endc
