# zq_vga: G over corners short of R x C at ss, and its phase

**What failed.** With the switched-capacitor reference G should follow
rfac x cfac x f (R C of ss is 1.32 x that of tt, of ff 0.72 x, from the
conversion's figures normalised by vdd, review S2's numbers). With
Csc = 19.7 fF and Rf = 17 k (78 nA a fin in the input pair at code 32,
4 GHz, tt) G at code 32, 4 GHz read 14.16 / 11.98 / 9.07 at ss / tt / ff
(transient and lock-in at 100 MHz, runs/dev decks of the working tree):
ss / tt = 1.18, ff / tt = 0.76. With the conversion and the cell's ps/V
measured by benches/canc_gain.py that left the path at ss about 0.70 of
tt, over the +-20 % that one table can centre.

**Cause.** Moderate inversion: at ss the same currents sit further from
weak inversion, so the input pair's gm / I falls more than the reference's
Delta-Vgs rises (G / f at ss fell 6.6 % from 2 to 4 GHz, at tt 1.5 %).

**Fix.** Half the current density: Csc 9.85 fF (half the reference's
current) and Rf 33 k. ss / tt rose to 1.266 (ff / tt 0.753), but the phase
at 100 MHz into the cells grew to -9.1 / -6.3 / -4.9 degrees at ss / tt /
ff (the mirror's pole at d1 halves with its current). The mirror at L=80n
(half its gate capacitance) brought it back to -8.4 / -5.6 / -4.2, and the
series enable switch at 32 + 32 fins (from 24 + 24) took off 0.45 degree
at ss more. Still open: the rest of ss's shortfall (ss / tt 1.27 to 1.29
against R C's 1.32) and the conversion's and the cell's own corner
factors, which leave ss's path gain about 0.76 of tt's in the 4.0 GHz band
(benches/canc_gain.py).
