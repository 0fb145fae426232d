# Flow: the platform's DRC deck finds 119 markers where the router finds none

**Failed:** row flow_drc in the CI run of fbb1334. The flow bench
(benches/flow.py --deck) counts the detailed router's violations on the
routed result and the markers of the platform's KLayout deck
($FLOW_HOME/platforms/asap7/drc/asap7.lydrc, `make drc`) on the final GDS:
the router reported 0, the deck 119:

| rule | markers |
|---|---|
| M4.S.5 | 38 |
| (no category name: M1.S.2 by the deck's text) | 35 |
| LIG.LISD.S.7 | 12 |
| M1.S.6 | 12 |
| V1.S.4 | 8 |
| V0.S.1 | 5 |
| GATE.ACTIVE.S.4, LIG.SDT.S.8, V4.M5.AUX.2, V5.M6.AUX.2 | 2 each |
| V2.M3.AUX.2 | 1 |

**What was run to place the cause:** the platform's own stock design (its
asap7 gcd, config as shipped, RVT cells) through the same flow and the same
deck on this machine (2026-12-21, in /tmp, not committed): the router
reported 0 violations and the deck 41 markers (GATE.S.1 22, no category
name 9, V1.S.4 3, LIG.S.4-5 2, V4.M5.AUX.2 2, V5.M6.AUX.2 2, V2.M3.AUX.2 1).
So the router and the deck disagree on the platform's own design as well:
the via rules (V1.S.4, the AUX rules) and the unnamed category come with the
platform. M4.S.5, M1.S.6, LIG.LISD.S.7 and V0.S.1 did not appear on gcd:
they are this layout's own (LVT cells, a larger design, the hold buffers and
tie cells), not yet traced to a cell, a route or a floorplan choice.

**Not fixed yet.** Next: the markers' locations against the cells and nets
(the report database has each marker's box), then the rule the router's
technology file lacks or the cell placement that makes it. The row stays
on signoff/pending with the figure 119.
