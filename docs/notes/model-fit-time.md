# Model bench: the fits take longer than their 4 minutes

**What failed.** The fits of benches/model.py are to take at most 4 min a
corner on one core (the loop bench repeats them), the whole bench 10 min. On
this machine, with a second run of this bench and other workers' ngspice runs
beside it, the tt run of 17:54 UTC took 372 s to fit (ring 127 s, detectors
112 s, PFD and lock window 66 s, dividers 24 s, I/Q trims 19 s, cancellation
path 19 s, the rest 5 s) and 604 s in all (runs/model/final_tt, tt); ss
fitted in 406 s.

**Cause.** The ring's 35 runs of 4 ns at 5 ps steps (the osc bench's deck)
are most of it; the detector deck runs zq_xorpd's complex gates at 2.2 ps
steps until their RC (slowest mode 9 ns) settles; the PFD deck runs eleven PFD
and lock-window pairs at 2 ps steps. Each block takes two to four times its
time on an idle core: the same decks alone took ring 100 s, detectors about
25 s, PFD 38 s.

**Fix so far.** Fewer runs where the fit does not need them: the tuning
curves of two bands (the x14 and x18 choices) at five points instead of every
band; 13 ns of divider chain; the detector deck at 36 ns; the I/Q trims at
five codes; the comparator's resolution left to its unit deck. The last runs
(two of this bench side by side, 18:33 UTC): tt fitted in 312 s (ring 131,
detectors 69, PFD and lock window 58, dividers 23, I/Q 17, cancellation 10,
the rest 4) and finished in 490 s; ss 290 s and 492 s (runs/model/last_tt,
runs/model/last_ss). The whole bench is within its 10 min; the fits are not
within 4 min.

**Still open.** The PFD deck at fewer offsets, and the detector gains from
the gates' averaged outputs over a few cycles instead of the settled RC;
the time on an idle core has not been measured in a CI run.
