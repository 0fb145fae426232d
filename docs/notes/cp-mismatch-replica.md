# zq_cp: up/dn mismatch from switch drops and the replica amplifier

What failed (benches/unit/cp_match.sp):
1. Replica without switch copies: 19 % (tt) worst mismatch, up current falling as out
   rises. Cause: the PMOS switch at out = 0.5 V has only Vsg = 0.5 V and drops
   tens of mV; the replica did not see it. Fix: exact replicas of the switches
   (always on), which forced the enable to move into the sources (gate g pulled to
   vdd, series NMOS in the sinks' sources) to stay within 20 devices.
2. Pseudo-differential amplifier (no tail): 2.8 % at tt, 37 % at ss at out = 0.48 V.
   Cause: the pair's current grows about 100x from 0.2 to 0.5 V, the mirror diode
   falls far below g and the amplifier's gain collapses. Fix: a one-unit tail
   (in triode at 0.2 V, limiting at 0.5 V), and a 16-fin up source for headroom.
   Now 0.67 % tt, 0.25 % ff.
Open: 3.7 % at ss (0.665 V, 105 C), all of it within 30 mV of out = 0.50 V, where the
up source and the amplifier's g run out of headroom (r - out = 8 mV at 0.48 V).
