* Stand-in check: the behavioural delay, divider, PFD and lockwin
* (benches/behav/) on ideal 4 GHz and 250 MHz sources, tt.  Run with no
* transistor cells, only the stand-ins:
*   python3 -c "import sys; sys.path.insert(0,'benches'); import zq; \
*     f,l,d = zq.run(open('benches/unit/behav_blocks.sp').read(), 'behav_blocks', cells=[]); \
*     [print(k, '=', v) for k, v in f.items()]"
* Figures: rdelay_ps (replica delay, target 62.5), fb_period_ns (div2 then
* div789 at /8 from a 4 GHz clock, target 4.0), fb_first_ns (first fb rise
* after rstb rises at 1 ns: one divide-by-2 period, about 0.5), pfd_reset_ps
* (up width with ref and fb aligned), up10_ps (ref 10 ps ahead), inwin10
* and inwin200 (lockwin's flag with fb 10 ps and 200 ps late: 1 and 0).
.include $ROOT/benches/behav/common.inc
.include $ROOT/benches/behav/zq_rdelay.sp
.include $ROOT/benches/behav/zq_div2.sp
.include $ROOT/benches/behav/zq_div789.sp
.include $ROOT/benches/behav/zq_pfd.sp
.include $ROOT/benches/behav/zq_lockwin.sp
Vd vdd 0 {vdd}
Vck ckp 0 PULSE(0 {vdd} 0.2n 10p 10p 115p 250p)
Vckn ckn 0 PULSE({vdd} 0 0.2n 10p 10p 115p 250p)
Vrst rstb 0 PWL(0 0 1n 0 1.02n {vdd})
Vs0 s0 0 {vdd}
Vs1 s1 0 0
Xrd vdd 0 ckp ckn tp tn op on vdd vdd vdd vdd 0 0 0 0 zq_rdelay
Xd2 vdd 0 ckp rstb q qb zq_div2
Xd789 vdd 0 q rstb s0 s1 fb zq_div789
Vr ref 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vf0 f0 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Vf1 f1 0 PULSE(0 {vdd} 1.01n 20p 20p 1.98n 4n)
Vf2 f2 0 PULSE(0 {vdd} 1.2n 20p 20p 1.98n 4n)
Xp0 vdd 0 ref f0 u0 ub0 d0 db0 zq_pfd
Xp1 vdd 0 ref f1 u1 ub1 d1 db1 zq_pfd
Xp2 vdd 0 ref f2 u2 ub2 d2 db2 zq_pfd
Xw1 vdd 0 u1 d1 w1 zq_lockwin
Xw2 vdd 0 u2 d2 w2 zq_lockwin
.option method=trap
.tran 1p 14n 0 1p
.control
run
let h = vdd/2
meas tran t_in when v(ckp)=h rise=20
meas tran t_out when v(op)=h rise=20
let rdelay_ps = (t_out - t_in)*1e12
print rdelay_ps
meas tran fb_r1 when v(fb)=h rise=1
meas tran fb_r2 when v(fb)=h rise=2
let fb_period_ns = (fb_r2 - fb_r1)*1e9
let fb_first_ns = (fb_r1 - 1n)*1e9
print fb_period_ns fb_first_ns
meas tran ur when v(u0)=h rise=2
meas tran uf when v(u0)=h fall=2
let pfd_reset_ps = (uf - ur)*1e12
meas tran ur1 when v(u1)=h rise=2
meas tran uf1 when v(u1)=h fall=2
let up10_ps = (uf1 - ur1)*1e12
print pfd_reset_ps up10_ps
meas tran inwin10 find v(w1) at=12n
meas tran inwin200 find v(w2) at=12n
rusage all
.endc
