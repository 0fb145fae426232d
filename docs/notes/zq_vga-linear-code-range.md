# zq_vga: a linear code could not hold unity at every corner

**What failed.** The first zq_vga steered a binary tail of 63 equal units
onto its input pair, so G grew linearly with the code (0.28 / 8.1 / 15.2 at
codes 1 / 32 / 63, tt). benches/canc_gain.py (vcan0 = vdd/2, ideal 10 uA
bias, the cells of the first landing) put unity path gain at code 56 at
tt and 42 at ff, and at ss code 63 reached only 0.71 of unity (0.64 with
zq_bias, the review's "about 0.6"): no room for the per-band table (design
review R6).

**Cause.** The other two factors spread over the corners by far more than
a linear code can span in its middle. The mixer-TIA conversion is
vdd / (R Cf) at heart: -1.43 / -0.95 / -2.18 mV/ps at tt / ss / ff (the
corners' rfac and cfac, 1.2 x 1.1 against 0.8 x 0.9), while the delay cell
stays at 51-57 ps/V. Unity wants G 13.3 / 19.4 / 9.0, a 2.15 x spread; the
VGA's own gain (gm of a weak-inversion pair on bias current, times Rf)
added 0.85 / 1.07 at ss / ff (bias current 9.0 / 12.2 uA against 10 at tt,
and gm/Id = 1/(n VT)): about 2.8 x in all. A linear law spans 40/24 = 1.7 x
between codes 24 and 40.

**Fix.** A floating-point code: tail = (6 + m)(1 + 5.5 g5) units, m = g4..g0,
so the gain rises 3 x between codes 24 and 40 (6.5 x per exponent step,
monotonic at 31/32), and a tail reference that makes G independent of VT
and of the bias current (docs/notes/zq_vga-gain-corners.md).
