# I/Q correction: swapping detector and comparator together keeps the comparator's offset

**What happened.** The first zq_iqcal ran each search once straight and once
with det_swap = cmp_swap = 1, as the architecture's plan says (design review
DR-6 and R7), and kept the mean of the two codes.  In the logic bench's
cmp_offset case (tb/zq_logic_tb.sv, the model with the tt parameters,
runs/logic/attempt1) both passes gave the same code, displaced by the whole
offset: with +40 mV on both comparators dt_i 7 / 7, dt_q 56 / 56, sk_q 6 / 6,
leaving I's duty at -2.96 %, Q's duty +5.67 % off I's and the skew at
-3.29 ps (with -40 mV: dt_i 41 / 41, dt_q 21 / 21, sk_q 16 / 16; +2.71 %,
-5.84 %, +3.00 ps).  Without offset the codes are dt_i 24, dt_q 38, sk_q 11.

**Cause.** Each swap exchanges a pair of inputs.  The detector's swap sits
ahead of the detector's own mismatch and of the comparator: the signal
changes sign, neither offset does.  The comparator's swap (zq_sacomp: "the
decision inverts, the offset stays") sits ahead of its input pair: the signal
changes sign again, the comparator's offset still does not.  With both set
the signal keeps its sign, the detector's offset (between the two swaps)
changes sign, the comparator's does not:

    straight:      q = [ s + o_det + o_cmp > 0]   ends at s = -(o_det + o_cmp)
    both swapped:  q = [ s - o_det + o_cmp > 0]   ends at s = +o_det - o_cmp

so the mean ends at s = -o_cmp: the comparator's offset is untouched.

**Fix.** The swapped pass sets det_swap only and the logic inverts the
decision there: q = [-s + o_det + o_cmp > 0], which ends at s = +(o_det +
o_cmp); the mean of the two passes is s = 0 for both offsets.  cmp_swap is
held at 0 (the port stays for the iq bench's own checks).  After the change
(and the dt_q range fix, iqcal-dtq-range.md) the cmp_offset case passes:
+40 mV gives dt_i 7 / 41 -> 24, sk_q 6 / 16 -> 11, the same codes as
without offset.  For the architecture: "each search runs once straight and
once with both det_swap and cmp_swap set" should read "once with det_swap
set (the decision inverted)"; R7's "the logic swaps detector and comparator
together" undoes the comparator's part.
