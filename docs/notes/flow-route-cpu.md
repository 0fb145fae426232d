# Flow bench: the detailed router alone takes the flow's whole CPU line

**What failed.** The flow bench (benches/flow.py: flow/flow.sh, OpenROAD-flow-
scripts' stock asap7 platform on rtl/, one thread) is to take at most 15 CPU
minutes (architecture, the simulation-time row).  Its run of 2026-12-21
08:46 UTC met its rows (setup 0.149 ns, hold 0.0099 ns, no DRC violation)
and printed cpu_min = 25.25 and wall_min = 25.6, the machine full.  The
flow's own steps took 22.4 CPU minutes of it (the user and system times its
logs give, in the identical run of 08:20 UTC): synthesis 0.4, floorplan 0.7,
placement 1.5, clock trees 0.6, global routing 2.7, detailed routing 15.6,
fill and final report 0.9; the two timing sessions 0.3; the remaining 2.5
(make and its look-ups of the settings) were not broken down.

**Cause.** The detailed router on ASAP7.  The logic maps to about 2,800
cells, 422 of them DFFASRHQNx1 (the kit's only flop with an asynchronous
reset, whose unused set or reset pin gets a TIEHI cell each: 425 more), about
3,300 instances with taps and hold buffers.  Global routing uses 9 % of the
M2..M7 resources (no overflow), so it is not congestion: each of the router's
first two passes reroutes the whole block at about 6 CPU minutes (742
violations after the first, 73 after the second, 0 after the fourth).  The
stock flow also computes the pins' access points twice (in global routing
and again in detailed routing), 2.3 CPU minutes each time.

**Tried (each measured by the flow's logs).**
- One access-point computation: the router takes those that global
  routing's pin_access stored (DETAILED_ROUTE_ARGS with -no_pin_access).
  It converged to 0 violations as before (four passes) and saves 2.3 CPU
  minutes.  Kept.
- A sparser core (40 %, placement density 0.50) with synthesis' single tie
  cell kept (SKIP_REPAIR_TIE_FANOUT) and ABC's area script: the first pass
  took 8.8 CPU minutes (749 violations), the second 7.8, the router 21 in
  all; the tie net of 426 pins broke the Liberty's slew limit at 377 pins
  (slow corner), and ABC's area script gave 37 more cells.  Dropped.
- A denser core (65 %, density 0.75), the same single tie net, one
  access-point computation: the router took 19.0 CPU minutes (7.1, 8.5, 2.8,
  0.6).  Dropped.
- The platform's KLayout DRC deck (make drc) on the GDS: 21.5 CPU minutes
  on the 40 % layout (1280 s user, one core busy although the deck asks for
  8 threads), 12.8 on the 65 % one, 20.1 on the kept layout by itself.  It
  is not part of the bench: `make flow-deck` (benches/flow.py --deck) runs
  it once.

**The deck's markers.** Where the detailed router reports no violation, the
deck marks 119 places on the kept layout (benches/flow.py --read build/flow
--deck, 2026-12-21 09:37 UTC): M4.S.5 38 (parallel run length of M4 on
adjacent tracks), M1.S.2 35 (the deck writes this rule's markers under a
blank category name), M1.S.6 12, LIG.LISD.S.7 12, V1.S.4 8, V0.S.1 5,
GATE.ACTIVE.S.4 2, LIG.SDT.S.8 2, and 5 of the via-on-metal rules
(V2.M3, V4.M5, V5.M6 AUX.2); 133 on the 65 % layout, the same rules.  Some
are rules of the routing layers (M1, M4, V1 to V5), some of the cells' own
layers (LIG, LISD, GATE, ACTIVE, V0).  Which of them are true has not been looked into; the row
flow_drc counts the router's violations.

**Still open.** The flow is 7 to 8 CPU minutes over its line, and the
router's passes are most of it; what is left to try is outside flow/: fewer
registers with an asynchronous reset in rtl/ (each maps to a DFFASRHQNx1
with a tie cell beside it), or the line itself.
