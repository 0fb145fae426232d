# Logic bench: the tracking-end case drove the ring beyond every band

**What happened.** The first trk_hi case (x16) slowed the ring in a ramp
until zq_trk_m raised trk_hi; the logic restarted band search at once, as it
should, but never locked again ("no relock after the restart",
runs/logic/bench_tt1).  trk_hi came at a ring step of -34.6 %.

**Cause.** The bench, not the logic.  With the tt parameters the tracking leg
spans 0.79 to 1.39 of the ring's frequency (P_KVT), so vtrk reaches its top
flag only after the ring has lost about a third of its speed.  Band search
holds vtrk at mid, and then even band 0 gives 5.25 GHz x 0.654 = 3.43 GHz at
vmid and 3.62 GHz at the window's top: 4.0 GHz (x16) is out of reach, and a
loop that cannot reach its target never locks.

**Fix.** trk_hi now runs at x14 (3.5 GHz, inside band 0's reach after the
slow-down: relock in band 0) and a second case, trk_lo, speeds the ring up at
x16 (trk_lo at +33.6 %, relock in band 10).  Both pass (runs/logic/bench_tt2).
