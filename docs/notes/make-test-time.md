# make test: its 45 minutes, with the flow bench's DRC deck last

**What is wanted.** `make test` within 45 minutes in CI on this machine's 8
cores (issue "CI within its time, and the logic's OpenROAD flow"), so that
the five benches still to come fit in 60.

**How the run is laid out.** signoff starts eight bench corners at once, in
the order of the locked rows; the flow bench's rows are the last of the
locked file, so it starts when the third of the first eight corners ends.
Its stages run one after the other (benches/flow.py), and the platform's
KLayout DRC deck on the final GDS runs last; the deck runs hierarchically
(`deep`) and keeps one core busy although it asks for eight threads.

| run | flow starts | flow wall / CPU minutes | make test | what changed |
|---|---|---|---|---|
| CI run of fbb1334 | 9.1 min into the spec check | 38.8 / 40.8 | 49.6 min | the flow on one thread |
| CI run of ccc1cd1 | 14.6 min | 29.8 / 42.9 | 46.2 min | the routers on four threads |
| CI run of 04753a0 | 9.3 min | 31.2 / 46.1 | 42.4 min | the same code as ccc1cd1 but comments |

**Attempt 1 (fbb1334): one thread.** The detailed router alone took 16.6
minutes on one core and the deck 15.6 (wall); every other bench was done
26 minutes in, and the flow ran on alone for 22 more.

**Attempt 2 (ccc1cd1): the routers on four threads** (benches/flow.py holds
four process slots for the routing stage, zq.slots). A flow run of
2026-12-21 12:33 UTC gave the same figures as the one-thread flow of the CI
run of fbb1334 (setup 0.1493 ns, hold 0.0099 ns, the router's violations
742 / 73 / 40 / 0 by pass, 119 deck markers) in 27.9 wall minutes against
38.8. In the CI run the machine was slow (the osc bench 11.85 ms a time
point at tt against 6.69, the same decks), so every bench before the flow
ran longer and the flow started at 14.6 minutes: front end 3, the routing
stage 9 (the routers' own logs: global 1.1 and detailed 5.4 wall minutes on
four threads, beside the last osc and loop corners), final report 1, then
the deck (16.3 wall, 18.3 CPU minutes) to the end of the spec check at
44.3; with pytest and the faults (1.3 minutes) 46.2.

**Attempt 3 (measured, not kept): the deck on a layout with fillers only.**
The deck's time follows the layout: run twice side by side on the CI
layout of fbb1334 (2026-12-21 15:00 UTC, the machine otherwise idle but for
CI's own deck), it took 16.6 wall / 18.5 CPU minutes on the layout as the
platform fills it (fillers and DECAPx1 to DECAPx10) and 13.6 / 15.4 on the
same routed layout filled with FILLERxp5 and FILLER only (14514 fillers
against 4061), both with 119 markers. It would take about 3 minutes off
the tail, but the decap fill decouples the logic's vdd, which the logic
shares with the PFD, the pump and the dividers at the IP's pins; it is not
taken.

**Cause.** The deck is the tail: 16 to 19 wall minutes on one core after
the routed GDS, which itself comes no sooner than about 5 minutes after the
flow starts; the flow starts only when three bench corners have ended,
which on a slow day is 14.6 minutes in. So make test cannot be less than
about 36 minutes on a slow day with this deck, and is 46 when the routers
share the machine with the last bench corners.

**Where it stands.** The CI run of 04753a0, the same code as ccc1cd1 but
comments, took 42.4 minutes: the machine ran faster that time (the osc
bench 9.34 ms a time point at tt against 11.85), the flow started at 9.3
minutes, and its deck (18.5 wall minutes) ended the spec check at 40.6. So
the 45 minutes hold with the routers on four threads on the faster runs and
not on the slowest seen (ccc1cd1's 46.2); the row make-test-time is off
signoff/pending and the spread is row bench-cpu-spread. Left to try: a shorter deck run through a smaller layout (a denser
core: 12.8 CPU minutes on the 65 % layout, docs/notes/flow-route-cpu.md),
and the benches before the flow faster on a slow day (bench-cpu-spread).
