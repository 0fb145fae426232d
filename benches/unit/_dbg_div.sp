.include $ROOT/benches/behav/common.inc
.include $ROOT/benches/behav/zq_ring.sp
.include $ROOT/benches/behav/zq_dcell.sp
.include $ROOT/benches/behav/zq_div2.sp
.include $ROOT/benches/behav/zq_div789.sp
Vdd vdd 0 {vdd}
Vvc vc 0 0.3
Vm vmid 0 0.35
Vk kick 0 PWL(0 0 0.1n 0 0.12n 0.7 0.3n 0.7 0.32n 0)
Vb0 b0 0 0.7
Vb1 b1 0 0.7
Vb2 b2 0 0.7
Vb3 b3 0 0
Vs0 s0 0 0.7
Vs1 s1 0 0
Vr rstb 0 PWL(0 0 2n 0 2.02n 0.7)
Xr vdd 0 vc vmid vmid kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
Xb vdd 0 p3 n3 dbp dbn vc vmid vmid 0 b0 b1 b2 b3 zq_dcell
Xd2 vdd 0 p3 rstb q qb zq_div2
Xd7 vdd 0 q rstb s0 s1 fb zq_div789

.tran 5p 30n 0 5p
.control
run
meas tran r1 when v(p0)=0.35 rise=20
meas tran r2 when v(p0)=0.35 rise=60
let fr=40/(r2-r1)
print fr
meas tran q1 when v(q)=0.35 rise=5
meas tran q2 when v(q)=0.35 rise=25
let fq=20/(q2-q1)
print fq
meas tran f1 when v(fb)=0.35 rise=2
meas tran f2 when v(fb)=0.35 rise=5
let ff=3/(f2-f1)
print ff
rusage all
.endc
