# zq_rdelay: the first k=4 stage ran 15 % slow behind the tap buffer

**What failed.** The first cut of the three-cell replica padded each k=4
stage by delay matching alone (benches/unit/rdelay_pads.sp at tt: one k=1
input acts as 11.4 fF, the mixer's RF port plus 100 fF as two k=4 inputs):
Cp1 = 45.6 fF (one k=4 input) on d1p/d1n, Cp2 = 100 fF beside the mixer.
In the replica on ring stage 1 (benches/unit/rdelay_quarter.sp at tt, band 0,
5.20 GHz, the first trial run) tap-to-out was 51.36 ps against T/4 =
48.03 ps (1.069): the first k=4 stage took 1.146 x T/8, the second 0.993.

**Cause.** The tap buffer is a k=1 cell (it must load ring stage 1 as one
k=1 input) but drives one k=4 input and the mixer's LO gates, more than twice
a ring stage's load, so the tap's edges are about twice as slow as the ring's,
and the first k=4 stage's delay grows with its input edge. The delay-matching
deck drives every cell under test with a ring-like edge, so it cannot show
this.

**Fix.** Trim the pads on the whole replica instead of per cell: with Cp1 = 0
the first stage took 0.976 x T/8 and the second fell to 0.929 (its input edge,
d1's output, got faster). Cp1 = 6.5 fF and Cp2 = 116 fF gave d1 0.986 and
d2 0.990 x T/8 at tt band 4 (4.04 GHz); Cp2 = 120 fF gives d1 0.995, d2
1.001 and tap-to-out 0.998 x T/4 (every band at tt 0.994 to 1.004).
ss and ff: docs/notes/rdelay-ideal-pads-corners.md.
