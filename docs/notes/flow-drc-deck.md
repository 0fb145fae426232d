# Flow: the platform's DRC deck finds markers where the router finds none

**Failed:** row flow_drc in the CI run of fbb1334. The flow bench
(benches/flow.py --deck) counts the detailed router's violations on the
routed result and the markers of the platform's KLayout deck
($FLOW_HOME/platforms/asap7/drc/asap7.lydrc, `make drc`) on the final GDS:
the router reported 0, the deck 119. The platform's own gcd through the same
flow and deck (2026-12-21, in /tmp, not committed) gave 41 with the router
at 0.

**How the deck counts.** It runs hierarchically (`deep`): a marker inside
a cell's own layout is reported once in that cell (once for each orientation
the layout uses, "TIEHIx1:r0" and "TIEHIx1:m0"), not once an instance. The
425 TIEHIx1 of the CI layout give 8 markers, not 1700. Markers made by the
routing, or by routing against a cell, are reported in the top cell, one
for each place.

## Trace of the 119 markers (CI run of fbb1334)

Each marker's box from the report database (6_drc.lyrdb) was laid on the
final GDS (the shapes under it, the cell or via master each belongs to, in
the cell's own frame) and on the final DEF read with the LEFs (the net of
each route shape). The deck's markers inside the platform's masters, with
the masters standing alone, are in the note "Flow: the platform's
standard-cell masters standing alone under its own DRC deck".

| rule | markers | where | cause | whose |
|---|---|---|---|---|
| M4.S.5 (parallel run of two M4 on adjacent tracks at least 44 nm) | 38 | 19 places, 2 edges each, on adjacent M4 tracks, overlapping by 1 to 12 nm: a VIA34 or VIA45 pad against the wire end of another net (14), two via pads (3), two wire ends (2: reg_rdata[0]/reg_rdata[1] and dt_i[2]/dt_q[5], at the pins on the top edge) | the router's technology: the LEF's M4 EOLKEEPOUT side extension 0.02425 um is read as 24 database units (1000 a micron), exactly the M4 spacing, so a neighbour on the adjacent track lies on the keep-out's border and is not counted | the platform's LEF on a 1 nm database (gcd: none) |
| M1.S.2 (25 nm to an M1 edge longer than 36 nm; the deck writes it under a blank category name) | 35 | 34 at output Y of AND3x1 (18) and OR3x1 (16), the same spot of the cell (0.291, 0.066): the router's V1 on Y's bottom stub (stub 0.261..0.279 um), 9 nm right of the stub's centre, its M1 pad's top edge 20 nm under Y's horizontal bar; 1 between two diagonal VIA12 pads on AOI211x1 | the LEF's M1 has one spacing, 18 nm; the router does not know the deck's 25 nm to a long edge | the platform (router and these cells): all 9 such markers of gcd are the same AND3x1/OR3x1 spot |
| M1.S.6 (corner to corner of two M1 at least 20 nm) | 12 | AOI21x1 (6) and OAI21x1 (6), at (0.063, 0.21) or (0.369, 0.21) and (0.063, 0.059) or (0.369, 0.059): the V1's M1 pad on one pin corner to corner with the cell's next M1 under 20 nm | the LEF's M1 corner spacing is 18 nm (CORNERSPACING ... SPACING 0.018) | the platform's LEF; on the cells this layout uses |
| LIG.LISD.S.7 | 12 | inside TIEHIx1 (4 each orientation) and TIELOx1 (4) | the cells' own layout | the platform's cells; this layout has 425 TIEHIx1 (the unused set or reset of each DFFASRHQNx1) and one TIELOx1 (output cmp_swap held at 0) |
| V0.S.1 | 5 | inside DFFASRHQNx1 (2), TIEHIx1 (2), TIELOx1 (1) | the cells' own layout | the platform's cells |
| V1.S.4 (corner to corner of two V1, one with a 5 nm M2 end cap and one without, at least 27 nm) | 8 | 4 inside DFFASRHQNx1 (2 each orientation); 4 in the top cell, each two cuts of two nets diagonal on adjacent M1 and M2 tracks (centres 36 nm apart in x and y, corners 25.5 nm) on pins of HAxp5, NOR2x1, OAI21x1, OAI22x1, XNOR2x2 | the LEF's V1 has one spacing, 18 nm | the cell's layout, and the platform's LEF (gcd: 1 in the top cell, 2 in DFFHQx4) |
| GATE.ACTIVE.S.4 | 2 | inside AO211x2 (each orientation) | the cell's own layout | the platform's cell |
| LIG.SDT.S.8 | 2 | inside DFFASRHQNx1 (each orientation) | the cell's own layout | the platform's cell |
| V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 (a via exactly as wide as the metal above it, across that metal) | 1, 2, 2 | inside the power grid's generated vias VIA23_1_3_36_36, VIA45_1_2_58_58, via5_6_120_288_1_2_58_322 | the platform's power grid | the platform: the same 5 on gcd |

So 89 markers were made by routing (M4.S.5 38, M1.S.2 35, M1.S.6 12, V1.S.4
4), 25 sit inside the platform's cells (TIEHIx1, TIELOx1, DFFASRHQNx1,
AO211x2) and 5 inside the power grid's vias.

## Attempts

Each attempt is one full flow (`python3 benches/flow.py --deck`, flow/flow.sh
with ZQ_DECK=1) outside CI, one thread; figures from its printed lines and the
logs' "CPU time: user X sys Y".

| run | setup_slack_ns | hold_slack_ns | route_drc | deck markers | router CPU min | deck CPU min | flow cpu_min / wall_min |
|---|---|---|---|---|---|---|---|
| CI of fbb1334 (before) | 0.1493 | 0.0099 | 0 | 119 | 16.6 | 17.8 | 40.81 / 38.8 |
| 1 | 0.1569 | 0.0092 | 0 | 44 | 19.4 | 19.6 | 46.41 / 44.9 |
| 2 (kept) | 0.1389 | 0.0098 | 0 | 28 | 16.6 | 19.4 | 43.5 / 41.4 |

**1. Cells kept out and M4's keep-out as the LEF writes it** (flow/config.mk,
flow/drt_rules.tcl, 2026-12-21 12:46 UTC).
- DONT_USE_CELLS (with `override`, since the platform's config.mk sets the
  variable with `=` after the design's): the platform's four patterns plus
  AND3x1, OR3x1 (M1.S.2), AOI21x1, OAI21x1 (M1.S.6), AO211x2
  (GATE.ACTIVE.S.4). Synthesis took AND3x2 and OR3x2 instead; 2808 cells
  against 2772.
- A hook before detailed routing (PRE_DETAIL_ROUTE_TCL) that sets the side
  extension of M4..M7's EOLKEEPOUT to one database unit more than the
  layer's spacing (M4, M5 24 -> 25; M6, M7 32 -> 33). Before the full run,
  the CI run's global-routed layout (5_1_grt.odb) was routed again with
  only this change: the router converged to 0 violations in five passes
  (17.9 CPU minutes against 16.2), and the deck's M4.S.5 expression, put on
  the routed DEF's M4 by the klayout module (it gives the 38 edges on the
  CI run's DEF), found none.
- Result: 44 markers. M4.S.5, the AND3x1/OR3x1, AOI21x1/OAI21x1 and
  AO211x2 markers are gone. Left: inside TIEHIx1, TIELOx1 and DFFASRHQNx1
  23 as before; the power grid's vias 5 as before and 1 inside the LEF's
  own VIA56 (V5.M6.AUX.2: the detailed router took M6 for net450, 3 um,
  though global routing put no demand on M6); in the top cell V1.S.4 11
  (each a diagonal pair of cuts as above, on NAND2x1, HAxp5, AOI22x1,
  OAI22x1 pins), M4.S.3 2 (one place: a signal's VIA34 pad 15 nm from the
  end of the power grid's VIA45 M4 pad at an M2 rail, the two 42 nm apart
  across the track), M1.S.2 1 and M1.S.6 1 (both at input A2 of one of the
  3 AO31x2). The router took 19.4 CPU minutes against 16.6 (five passes,
  33, 1, 0 violations after the second, instead of four).

**2. V1 spacing, routing layers to M5, AO31x2 kept out** (2026-12-21 13:34
UTC; kept).
- The hook moved to the start of global routing (PRE_GLOBAL_ROUTE_TCL),
  so that the pins' access points, computed there once for both routers,
  see its rules; global routing writes the changed technology into its
  result, which the detailed router reads. Besides the M4..M7 keep-out it
  raises the V1 cut spacing from 18 to 27 nm (V1.S.4's figure). Every
  V1.S.4 marker in the top cell of the CI run and of run 1 is a pair of
  cuts diagonal on adjacent tracks (25.5 nm corner to corner); counted on
  the routed DEFs, the CI layout has 10 such pairs and run 1's 16, and no
  pair of cuts aligned on adjacent tracks (the other pair that 27 nm keeps
  apart). Pin access found access points for every pin (stdCellPinNoAp 0).
- MAX_ROUTING_LAYER = M5 (the platform: M7): global routing put no demand
  on M6 and M7 in either run, and the detailed router's one M6 wire of run
  1 brought the LEF's VIA56 with it.
- AO31x2 added to DONT_USE_CELLS (3 instances in run 1).
- Result: 28 markers, none in the top cell: the router's own work (routes,
  vias, their places against the cells) meets the deck. The router took
  four passes (649, 53, 30, 0 violations) and 16.6 CPU minutes, as in the CI
  run; on the routed DEF no diagonal V1 pair is left and the M4.S.5
  expression finds nothing on M4 or M5. Run 1's M4.S.3 did not come back,
  but no setting here aims at it: a signal's via pad next to the end of a
  power-grid via's M4 pad 42 nm away lies outside the LEF's M4 end-of-line
  window (0.04 um across), and may come back on another placement.

## What is left (run 2) and whose it is

| rule | markers | inside | whose |
|---|---|---|---|
| LIG.LISD.S.7 | 12 | TIEHIx1 (4 each orientation), TIELOx1 (4) | the platform's cells |
| V0.S.1 | 5 | DFFASRHQNx1 (2), TIEHIx1 (2), TIELOx1 (1) | the platform's cells |
| V1.S.4 | 4 | DFFASRHQNx1 (2 each orientation) | the platform's cell |
| LIG.SDT.S.8 | 2 | DFFASRHQNx1 (each orientation) | the platform's cell |
| V2.M3.AUX.2, V4.M5.AUX.2, V5.M6.AUX.2 | 1, 2, 2 | the power grid's generated vias | the platform's power grid |

All 28 sit inside a platform master and the deck marks each of those masters
alone (the probe layout). None of them is placed by the routing. Which of
them this layout carries depends on the logic: 425 TIEHIx1 hold the unused
set or reset pin (and 3 D pins) of the 422 DFFASRHQNx1 (the kit's only flop
with an asynchronous reset). A synchronous reset for the
reference-domain flops (docs/notes/logic-sync-reset-flow.md, not merged)
left 48 DFFASRHQNx1 and 50 TIEHIx1 (the synchronisers, the fb domain), and
since the deck reports a master's markers once for each orientation used,
not once an instance, those masters would still carry their markers; it
also lengthened the router. The one
TIELOx1 holds the output port cmp_swap at 0 (in rtl/); it brings 5 markers
while the port stays a constant. The power grid's 5 are on gcd too: the
deck asks each via to be exactly as wide as the metal above it, across that
metal (V2.M3.AUX.2 and the like), and the grid's via stacks from the M2
rails up to its M5 and M6 straps put cuts under wider metal (the generated
VIA23_1_3_36_36 has a 90 nm M3 pad over 18 nm cuts, VIA45_1_2_58_58 a
120 nm M5 pad over 24 nm cuts). The grid stays as the platform builds it.

**Not tried.** The deck's M1 and V1 rules in the router's technology as
rules of their own (the markers they cover are gone with the settings above,
and a wider M1 spacing would also judge the cells' own M1); a power grid of
the project's own.
