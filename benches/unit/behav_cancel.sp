* Stand-in check: the behavioural cancellation path (replica, mixer, TIA,
* offset canceller, VGA) on the behavioural ring held at 4.0 GHz (band 7,
* vc = 0.301 V, vtrk = vcan0 = vdd/2), tt.  Run with no transistor cells:
*   python3 -c "import sys; sys.path.insert(0,'benches'); import zq; \
*     f,l,d = zq.run(open('benches/unit/behav_cancel.sp').read(), 'behav_cancel', cells=[]); \
*     [print(k, '=', v) for k, v in f.items()]"
* Figures: mix_dc_ua (mean mixer current, 150-200 ns), tia_dc_mv (mean TIA
* differential output), vcan_dc_mv (mean vcan - vcan0) and vcan_pp_mv, over
* 1000-1200 ns (three time constants of the 0.5 MHz DC integrator); all
* should sit near zero with the integrator working.
.include $ROOT/benches/behav/common.inc
.include $ROOT/benches/behav/zq_ring.sp
.include $ROOT/benches/behav/zq_rdelay.sp
.include $ROOT/benches/behav/zq_mixer.sp
.include $ROOT/benches/behav/zq_tia.sp
.include $ROOT/benches/behav/zq_oscan.sp
.include $ROOT/benches/behav/zq_vga.sp
Vd vdd 0 {vdd}
Vm vmid 0 {vdd/2}
Vvc vc 0 0.301
Vkick kick 0 PWL(0 0 0.3n 0 0.32n {vdd} 0.5n {vdd} 0.52n 0)
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 0
Vg g5 0 {vdd}
Xring vdd 0 vc vmid vmid kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
Xrd vdd 0 p1 n1 tapp tapn rdp rdn vc vmid vmid vrep b0 b1 b2 b3 zq_rdelay
Vmx tiapx tiap 0
Xmix tapp tapn rdp rdn tiapx tian 0 zq_mixer
Xtia vdd 0 tiap tian top ton vdd zq_tia
Xosc vdd 0 top ton tiap tian vdd vrep vdd zq_oscan
Xvga vdd 0 top ton vcan vmid 0 0 0 0 0 g5 vdd vdd 0 0 zq_vga
.option method=trap
.tran 5p 1200n 0 5p
.control
run
meas tran mix_dc avg i(Vmx) from=1000n to=1200n
let vd = v(top)-v(ton)
let vc0 = v(vcan)-v(vmid)
meas tran tia_dc avg vd from=1000n to=1200n
meas tran vcan_dc avg vc0 from=1000n to=1200n
meas tran vcan_pp pp v(vcan) from=1000n to=1200n
let mix_dc_ua = mix_dc*1e6
let tia_dc_mv = tia_dc*1e3
let vcan_dc_mv = vcan_dc*1e3
let vcan_pp_mv = vcan_pp*1e3
print mix_dc_ua tia_dc_mv vcan_dc_mv vcan_pp_mv
wrdata cancel.txt vd v(vcan) i(Vmx) v(p1) v(rdp)
rusage all
.endc
