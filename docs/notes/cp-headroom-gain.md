# zq_cp: 3.7 % mismatch at ss near out = 0.50 V

What failed: benches/unit/cp_match.sp at ss (0.665 V, 105 C): 3.7 % up/dn mismatch, all
of it above out = 0.47 V; r - out reached 10.8 mV at 0.50 V while g moved only 41 mV
over the whole window.

Cause: not the up source's headroom as such: the replica is exact, so with enough
gain the loop would match the currents even with the source near triode. The
replica amplifier (L=40n, 1-fin pair and mirror) had an effective gain of about 3
(g's change over r - out's change), and near 0.5 V the source needs a large move of
g. Its mirror diode (1 fin at 5 uA) also sat about 40 mV away from g (the up
source's gate), a systematic offset.

Fix: pair and mirror at L=80n (output resistance), pair 2 fins, mirror 3 fins so
that the diode's Vsg equals the up source's at balance. cp_match.sp: 0.75 % ss,
0.26 % tt, 0.20 % ff over 0.20-0.50 V and over each corner's window. The slower
amplifier still settles without overshoot (benches/unit/cp_loop.sp: a 100 mV step of
out settles in about 8.5 ns at ss, no ringing).
