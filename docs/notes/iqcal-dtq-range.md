# I/Q correction: a 40 mV comparator offset takes the dt_q search past its code's end

**What happened.** With the swapped pass fixed (iqcal-swap-both.md), the
cmp_offset case (tt parameters, runs/logic/bench_tt1) still failed: with
+40 mV on cmp_quad the dt_q search's straight pass ended at code 63 and the
swapped pass at 4 (-40 mV: 4 and 63), so cal_fail was set and every code
went back to mid.  dt_i (7 / 41) and sk_q (6 / 16) stayed inside their ranges.

**Cause.** xorpd with det_sel = 1 gives vdd (d_I - d_Q), 7.0 mV per % of duty
(P_XOR_K1 = 0.704 at tt), and dt_q moves Q's duty 0.167 % a code: 1.17 mV a
code, so 40 mV of offset moves a pass's end point 34 codes from the target
(38 at tt).  One pass must end beyond 0..63, and a mean needs both ends.  The
duty search is safe (14 mV per %, 17 codes) and so is the skew (12.8 mV per
ps, 5 codes).

**Fix.** The dt_q search runs on the difference r = dt_q - dt_i (7 bits,
-64..63 around dt_i's result), since xorpd sees only D_I - D_Q: while
dt_i + r fits, dt_q = dt_i + r; past dt_q's end, dt_q stays at its end and
dt_i moves the other way for the rest.  The mean of the two passes gives
dt_q = dt_i + r_mean, which must lie in 0..63 (else cal_fail, codes at
mid); dt_i returns to its own result.  At +40 mV the passes end at
r = +49 and -20, the mean at r = +15: dt_q = 39, Q's duty within 0.001 % of
I's (runs/logic/bench_tt2).  The search is one decision longer: 1440 ref
cycles for the whole correction instead of 1360.
