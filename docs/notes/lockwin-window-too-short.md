# zq_lockwin: window too short with minimum-length inverters

What failed: the first cut (nine inverters of L=20n, 1 fin, from nd = nor(up, dn) to
the flip-flop's clock) read inwin = 0 even at zero phase error at tt: the window
(nd's fall to ck's rise) was about 40 ps against a 38 ps reset pulse, so the
flip-flop sampled the pulses still high (a one-case debug deck beside
benches/unit/lockwin_hold.sp, e = +10 ps, tt). With all nine stages at L=40n the
threshold sat between 10 and 20 ps: e = -10 ps read 0 (benches/unit/lockwin_hold.sp, tt).

Cause: nine light inverters give about 4.5 ps a stage; the window must be the reset
pulse plus about 20 ps, about 60 ps at tt, and the 36-device budget leaves room for
nine stages only.

Fix: stages 1, 2 and 6-9 at L=40n, stages 3-5 at L=60n. benches/unit/lockwin_hold.sp:
threshold between 20 and 30 ps at tt, 30 and 40 ps at ss, 10 and 20 ps at ff; every
required case right at every corner (lockwin_errors = 0). The chain spreads more
over the corners than the PFD's reset path (long devices slow more at ss), so the
ss threshold sits close to 40 ps; see the open point in the report.
