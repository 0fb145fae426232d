# zq_vga: the floating-point code on bias-unit current still spread 2.8 x

**What failed.** With the floating-point code (tail (6 + m)(1 + 5.5 g5)
units) mirrored from nb, benches/canc_gain.py-style sweeps with zq_bias
putting nb gave G(24) = 7.95 / 6.85 / 8.73 and G(40) = 22.8 / 19.2 / 25.2 at
tt / ss / ff: at the same code ss had 14 % less gain than tt and ff 10 %
more, the wrong way (ss needs the most). Unity would fall at codes about
25 (ff) to 41 (ss), 17 codes apart against the 16 of the 24..40 window.
An earlier law with one 4 x exponent step (tail (11 + m)(1 + 3 g5)) gave
only 2.0 x between codes 24 and 40 and put ss at code 45.

**Cause.** G = Rf x Itail / (n VT). The bias unit's current is set by a
constant-gm loop in moderate inversion: 9.0 / 10.0 / 12.2 uA at ss / tt /
ff, and VT is 1.27 x / 0.92 x tt's at 105 C / 0 C; Rf spreads with rfac but
the current does not follow it.

**Fix.** A weak-inversion Delta-Vgs reference inside zq_vga (1 : 8 pair,
Rp, start-up from nb): iref = n VT ln 8 / Rp, so G = gm Rf holds Rf / Rp x
ln 8 x (unit ratio), free of VT and of the bias current. Now G(32) = 10.4 /
10.2 / 10.7 at tt / ss / ff (benches/unit/vga_gain.sp) and unity falls at
codes 33 / 39 / 26 (benches/canc_gain.py, 4.0 GHz band). Its first, small
version did not match (docs/notes/zq_vga-reference-mismatch.md).
