# zq_vga: peaking into the real load, then phase lost at 100 MHz

**What failed.** (1) benches/unit/vga_ac.sp with vcan loaded by the vcan
inputs of the two I/Q zq_dcell (as in zq_core) instead of 5 fF showed
peaking of 3.4 dB (tt) and 6.6 dB (ff) near 1.6 GHz, with the first VGA as
well as the new one (8.4 dB at code 0, ff). (2) The first cure (Cf 3 fF,
Rz 6 k) removed the peaking but put the path's phase at 100 MHz against the
ideal band-pass (benches/unit/canc_ac.sp, dph_100m_deg) at -12.9 / -17.9 /
-10.1 degrees at tt / ss / ff, against -10.0 / -13.8 with the first VGA.

**Cause.** (1) The output stage drives Co in series with the cells' gate
load (about 100 fF), far more than 5 fF: its second pole fell towards the
loop's crossover. (2) Rf x Cf (43 k x 3 fF, pole 1.2 GHz) and the
capacitance of a 384-fin pair and a 48-fin mirror at s and d1.

**Fix.** Pair back to 192 fins (less capacitance at s, so Cf = 2 fF is
enough), Rz 12 k for the second pole: no peaking at codes 0, 34 and 63 at
any corner (vga_ac), canc_ac's dph_100m_deg -10.9 / -14.8 / -8.5: still
about 1 degree more lag than the first VGA at tt and ss, the cost of the
larger mirror (top codes, docs/notes/zq_vga-top-codes-fold.md). ss was
already near the architecture's 15 degrees; open.
