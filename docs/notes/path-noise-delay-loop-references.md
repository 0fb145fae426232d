# The path's noise: the delay loop's references, and vcan0 made stiff

**What failed.** The path bench printed 4.15 / 4.33 / 2.63 ps of the
path's own timing noise at tt / ss / ff (CI run of b38ebde; 0.8 ps wanted).
The review of the third landing (finding T1) traced most of it to zq_oscan's
Ci2 on nb: the integrator's output c, and vrep after Rf / Cq, followed nb
at unity, while the ring's vcan0 is nb filtered at 0.4 MHz, so between the
two only the replica moved, amplified about 360 times below the high-pass
pole.

**What the bench models now.** benches/path.py's Norton source (the replica
and mixer linearised) follows vrep - vcan0, not vrep: a level that the
replica's legs and the ring's legs share moves both, and within the loop's
band the loop holds the ring's frequency while the replica follows
vctrl_f, so the mixer does not see it. The .noise deck now holds the VGA at
the table's code (its switched capacitor as its mean resistance) and
reads vcan, so the VGA's share is in the figure, and prints each source.

**Attempts (scratch runs of 2026-12-22 with the bench's noise deck at the
4.0 GHz pick of each corner; ps at tt / ss / ff, total and by source).**
1. Ci2 and Cq returned to vcan0, Rf 5 k, Cq 20 pF (the same 1.6 MHz pole):
   1.28 / 1.54 / 0.82 ps; the bias and zq_vcref gone from the sum, left:
   Rf 0.79, the integrator (OTA and Rin) 0.77, the mixer 0.59 at tt.
2. The integrator's input moved to the ladder taps (0.164 of vp - vn: the
   delay loop six times slower without a larger part), Ci 30 pF, Rf 10 k,
   Cq 100 pF: 0.75 / 0.99 / 0.49 ps. But benches/unit/canc_ac.sp then read
   the high-pass pole at 5.64 / 4.53 / 7.34 MHz: with Cq on vcan0 and
   vcan0 a high-impedance node (zq_vcref's 400 k and 1 pF, or the deck's
   bias diode), c and vcan0 drag each other through Rf (c follows vcan0
   through Ci2, vcan0 follows c through Cq): a loop of gain near one.
3. Cq to vss instead, zq_vcref at 80 k and 100 pF (a stiff vcan0 by size):
   0.75 / 1.01 / 0.48 ps, but vcan0 then took 1.6 to 3.7 us to charge from
   nb (10 uA) at start, far past band search's first count; with the old
   zq_vcref and Cq to vss: 3.80 / 7.77 / 2.92 ps, peaking at 2.6 MHz (vcan0
   unshared above Rf Cq's pole, and a loop through the VGA's rest network
   Rr onto vcan0).

**Fix.** zq_vcref buffers its filtered nb with a follower (40 uA, 3 pF at
its output: from 0 V to within 1 mV of its level in 88 / 120 / 61 ns in
hold, benches/unit/bias_vcref.sp), so vcan0 is stiff; zq_oscan's Ci2 and
Cq return to vcan0, the integrator reads the taps (Rin 8 M, Ci 30 pF), Rf
5 k, Cq 200 pF. The noise deck then read 0.71 / 0.97 / 0.46 ps (the bias
and zq_vcref under 0.01 ps; Rf and Cq 0.21, the integrator 0.21, the
mixer 0.58 / 0.81 / 0.38 ps); canc_ac (with its own buffered vcan0) the
high-pass pole 7.34 / 5.71 / 9.63 MHz, the delay loop's unity gain 17.1 /
8.5 / 25.6 kHz, peaking 0.66 / 0.46 / 0.70 dB. Ci 20 pF instead read the
same noise and 0.92 / 0.65 / 0.98 dB of peaking: not taken. The CI run's
figures are in the README.

**Left.** At ss the mixer alone is 0.81 ps (docs/notes/path-noise-ss-floor.md,
three attempts on the mixer and the TIA): the row path_noise stays pending
there. The slower delay loop needs a wait before cancellation turns on
(review T5): the logic's CANC_WAIT, checked by the path bench's settle
stage.
