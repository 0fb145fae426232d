* DR-9: the ring seeded into its common-mode latched state (p = n in every
* stage, stages alternating), then released with kick low, then kicked.
* .nodeset alone does not hold that state: it is an unstable equilibrium and
* the operating point lands on the symmetric mid point (see
* docs/notes/ring-latch-seeding.md), so the state is also clamped through
* ideal switches (bench elements, not cells) until 1 ns and released.
* A 40 ps kick pulse follows at 2 ns.  Ring with its loads, band 15, vctrl
* and vtrk at vmid.  Prints the p0 - n0 swing while clamped (0.5 to 1 ns),
* after release before the kick (1.6 to 2 ns) and at the end (4 to 6 ns),
* the frequency at the end and the time from release to 90 % swing.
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
Vk kick 0 pulse(0 {vdd} 2n 10p 10p 40p 1)
Vb0 b0 0 {vdd}
Vb1 b1 0 {vdd}
Vb2 b2 0 {vdd}
Vb3 b3 0 {vdd}
Xr vddring 0 vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3 zq_ring
XL0 vddq 0 p0 n0 lp0 ln0 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
XL1 vddq 0 p1 n1 lp1 ln1 vc vtrk vcan0 0 b0 b1 b2 b3 zq_dcell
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
Cw_lp1 lp1 0 {cwire}
Cw_ln1 ln1 0 {cwire}
Cw_lp2 lp2 0 {cwire}
Cw_ln2 ln2 0 {cwire}
Cw_lp3 lp3 0 {cwire}
Cw_ln3 ln3 0 {cwire}
* the common-mode latched state: stages alternate, p = n in each
.nodeset v(p0)={vdd} v(n0)={vdd} v(p1)=0 v(n1)=0 v(p2)={vdd} v(n2)={vdd} v(p3)=0 v(n3)=0
* clamps to the latched state, open from 1 ns
Vhold hold 0 pwl(0 {vdd} 1n {vdd} 1.01n 0)
.model swh sw vt={vdd/2} vh=0 ron=10 roff=1e13
Sp0 p0 vddring hold 0 swh
Sn0 n0 vddring hold 0 swh
Sp1 p1 0 hold 0 swh
Sn1 n1 0 hold 0 swh
Sp2 p2 vddring hold 0 swh
Sn2 n2 vddring hold 0 swh
Sp3 p3 0 hold 0 swh
Sn3 n3 0 hold 0 swh
.control
option method=trap
tran 5p 6n 0 5p
let d0 = v(p0) - v(n0)
meas tran p0_held find v(p0) at=0.9n
meas tran n0_held find v(n0) at=0.9n
meas tran p1_held find v(p1) at=0.9n
meas tran swing_held pp d0 from=0.5n to=1n
meas tran swing_before pp d0 from=1.6n to=2n
meas tran swing_after pp d0 from=4n to=6n
meas tran t1 when d0=0 rise=1 td=4n
meas tran t2 when d0=0 rise=4 td=4n
let f_after_ghz = 3/(t2 - t1)/1e9
let full = 0.9*swing_after/2
meas tran t_full when d0=full cross=1 td=1.01n
let restart_ns = (t_full - 1.01e-9)*1e9
print p0_held n0_held p1_held swing_held swing_before swing_after f_after_ghz restart_ns
rusage all
.endc
