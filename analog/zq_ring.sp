* zq_ring: four zq_dcell in a ring on the ring rail (vdd port = vddring in
* every deck).  Stage k drives pk/nk; stage 0 takes stage 3 crossed (odd
* inversion in the differential mode; an even loop, hence the latch of DR-9,
* in common mode).  vcan of every stage at vcan0 (zq_core: the bias unit's
* nb filtered below 1 MHz by zq_vcref, review R3); kick to stage 0 only.
* 88 devices (4 x 22).  Measured by benches/osc.py (every figure) and
* benches/unit/ring_latch.sp (restart from the common-mode latched state).
.subckt zq_ring vdd vss vc vtrk vcan0 kick b0 b1 b2 b3 p0 n0 p1 n1 p2 n2 p3 n3
Xs0 vdd vss n3 p3 p0 n0 vc vtrk vcan0 kick b0 b1 b2 b3 zq_dcell
Xs1 vdd vss p0 n0 p1 n1 vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xs2 vdd vss p1 n1 p2 n2 vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
Xs3 vdd vss p2 n2 p3 n3 vc vtrk vcan0 vss b0 b1 b2 b3 zq_dcell
.ends zq_ring
