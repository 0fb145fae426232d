# zq_trk: the first range-end flags switched up to 18 mV off their thresholds

**What failed.** With two-fin common-source second stages the flags
switched (benches/unit/trk_flags.sp) at vtrk = 0.583 V (hi) and 0.106 V (lo)
at tt against 0.590 and 0.110 V, and at 0.548 / 0.089 V at ss against 0.559
and 0.107 V: lo at 6.9 % of the range instead of 10 %.

**Cause.** Systematic offset of a two-stage comparator: at balance the first
stage's output sits at its mirror diode's voltage, and the second stage
carries its load current at that gate voltage only if its size over the
diode's equals its current over the diode's. Two fins against a four-fin
diode at twice the diode's current needed a larger swing, so the input had
to pass the threshold first; at ss (105 C, high thresholds) the swing was
largest.

**Fix.** Second stages of 8 fins (2 x the diode's 4 at 2 x its current).
The flags switch at 0.590 / 0.110 V at tt, 0.560 / 0.105 V at ss and
0.619 / 0.116 V at ff: 89.7 to 90.3 % and 9.7 to 10.3 % of the range.

**Shown by.** `python3 benches/unit.py trk_flags --corner tt|ss|ff`.
