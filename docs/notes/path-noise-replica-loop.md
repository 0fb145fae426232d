# The path's noise: the delay loop's own noise through the replica

**What failed.** The path bench (benches/path.py, runs of 2026-12-21 at tt
and ss with the merged cells: the 540 ohm mixer, the quieter TIA, the slow
delay loop of zq_oscan, the ring-clocked VGA) printed the path's timing
noise at 4.15 ps at tt and 4.33 ps at ss (100 kHz to 125 MHz, the TIA's
output difference over the conversion), against the architecture's 0.8 ps
line; benches/unit/path_noise.sp, on the same TIA and mixer but with the
replica loop absent, read 0.68 / 1.00 ps. The bench's spectrum at tt
(`noise ... dec 5 1e3 125e6`, onoise_spectrum) peaks at 7.9 uV/sqrt(Hz) at
0.4 to 0.6 MHz, between the delay loop's unity gain (0.33 MHz) and the
high-pass pole (7 MHz), where the path without the loop is flat near
1 uV/sqrt(Hz).

**Cause.** vrep's noise (the integrator's output c through Rf / Cq) moves
the replica's delay (about 150 ps/V for its two k=4 cells), and below the
high-pass pole the TIA is a resistor (about 80 kohm), not an integrator: a
replica delay error of 1 fs gives 11.5 nA of mixer current and 0.9 mV at
the TIA's output, which the path takes for 0.34 ps of the ring's timing
error (the conversion is 2.74 mV/ps). The delay loop suppresses this only
below its unity gain. Replica noise is amplified not by T/tau = 4 (review
DR-8, above the pole) but by about 300 between the loop's unity gain and
the pole.

**Attempts (scratch copies of zq_oscan in the bench's noise deck at tt,
run folder /work/scratch/pb/tt/path_noise, not committed).**
1. Rf 5 k and Cq 20 pF (the same 1.6 MHz pole, a tenth of Rf's noise): 9.7 mV
   at the TIA's output against 11.3 (3.5 ps): the OTA's noise at c, not Rf,
   carries most of it.
2. Cq 200 pF (the pole at 160 kHz, under the loop's unity gain, which an
   .op-point noise analysis does not judge): 4.8 mV (1.8 ps).
3. The replica on one k=4 cell's vcan leg (half the slope, the Norton slope
   halved in the deck): the operating point moved (the Norton's currents
   were for the other slope) and the integrator saturated, so that run
   shows nothing; not repeated.

4. A divided vrep (c to the replica's legs through 30 k, to a local vdd/2
   divider of 20 k + 20 k through 10 k: a quarter of c's noise and of the
   loop's gain), Cq 140 pF (pole about 150 kHz): 2.70 mV (1.0 ps).
5. The same at an eighth (70 k and 10 k), Cq 100 pF / 200 pF: 2.35 / 2.15 mV
   (0.86 / 0.79 ps; the path without the delay loop is 1.86 mV, 0.68 ps).
   Not taken: the loop's unity gain (about 40 kHz at tt, 60 at ff) then sits
   within 1.5 to 2 x of the filter's pole, and a divider to vdd/2 needs c at
   0.70 V at ss (vcan0 there is 45 mV above vdd/2), over its swing: the
   divider must return to a buffered copy of nb, which this issue did not
   build.

**Fix (not made in this issue).** vrep's noise must be some 10 times lower
from the loop's unity gain to the pole: a delay loop some 50 times slower
(a few kHz: the replica's null drifts only with temperature and supply)
with vrep filtered below a few tens of kHz, or a divided vrep (c to the
replica's legs through a divider to a quiet level, so c's noise and the
loop's gain fall together while c's swing still covers the need of
-25 mV at ff plus mismatch). The row path_noise stays on signoff/pending
with this note.
