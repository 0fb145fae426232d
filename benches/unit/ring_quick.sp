* quick ring check with loads: bands 0/15 over the window, vtrk ends, vcan +-0.15 (band 8)
.include $ROOT/analog/zq_ring.sp
Vring vddring 0 {vddring}
Vq vddq 0 {vdd}
Vc vc 0 0.35
Vt vtrk 0 {vdd/2}
Vcan vcan0 0 {vdd/2}
Vk kick 0 pulse(0 {vdd} 10p 10p 10p 50p 1)
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL1 vddq 0 p1 n1 lp1 ln1 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL2 vddq 0 p2 n2 lp2 ln2 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL3 vddq 0 p3 n3 lp3 ln3 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
.control
define fmeas(a) a
set runs = ( 0 0.2 0.35 0.35 0 0.35 0.35 0.5 0.35 0.35 0.7 0.2 0.35 0.35 0.7 0.35 0.35 0.35 0.7 0.5 0.35 0.35 0.35 0.35 0.05 0.35 0.35 0.35 0.65 0.35 0.35 0.35 0.35 0.2 0.35 0.35 0.35 0.5 )
let n = 0
while n < 10
 let i0 = 4*n
 set bv = $runs[$&i0]
 let i1 = 4*n+1
 set vv = $runs[$&i1]
 let i2 = 4*n+2
 set tv = $runs[$&i2]
 let i3 = 4*n+3
 set cv = $runs[$&i3]
 alter vb0 dc = $bv
 alter vb1 dc = $bv
 alter vb2 dc = $bv
 alter vb3 dc = $bv
 alter vc dc = $vv
 alter vt dc = $tv
 alter vcan dc = $cv
 tran 5p 3n 0 5p
 meas tran t1 when v(p0)=v(n0) rise=4
 meas tran t2 when v(p0)=v(n0) rise=8
 let f = 4/(t2-t1)/1e9
 let ir = -i(vring)
 meas tran iavg avg ir from=1.5n to=3n
 let pw = iavg*0.7*1000
 echo RUN b=$bv vc=$vv vt=$tv vcan=$cv
 print f pw
 let n = n + 1
end
rusage all
.endc
