# zq_dcell: a short loop leg lost its gain at the window's top at ff

**What failed.** With the complementary pmos leg (Npi, see
dcell-kvco-weak-inversion-foot.md), Kvco at ff fell at the window's top:
ff band 4, vctrl 0.20 to 0.535 V in seven points, Nsc 12 fins L=40n, Npi 12:
Kvco by segment 1.61, 1.78, 1.92, 1.87, 1.62, 1.30 GHz/V, 0.69 of vmid's at
the top (limit 0.70).  Nsc at L=20n (8 fins) was worse: 1.65 ... 1.02,
0.59 of vmid's.

**Cause.** At ff and high vc the leg currents are large and vsn sits low;
a short leg there is in velocity saturation and near triode, so its current
stops rising with its gate while Npi is already off.

**Fix.** Nsc at L=80n (more square-law, its gm keeps rising with vc), with
the fins re-balanced against Npi: Nsc 22 / Npi 16 gave 0.75 to 1.01 at ff,
0.87 to 1.02 at ss, 0.88 to 1.02 at tt (band 4).  The final 34 / 20 (for the
ss overlap, ring-kvco-ss-overlap.md) measures 0.83 to 1.02 over the bands
for 3.5, 4.0 and 4.5 GHz at tt, 0.84 to 1.03 at ss (benches/osc.py).
