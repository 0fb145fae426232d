# flow/drt_rules.tcl: run by the stock flow at the start of global routing
# (PRE_GLOBAL_ROUTE_TCL in flow/config.mk), before the pins' access points are
# computed; it changes two rules of the routing database's technology, which
# global routing writes into its result, so that the detailed router checks
# them too.  The platform's files are not touched.  Each change makes a rule
# of the platform's technology LEF (asap7_tech_1x) stricter, to what the
# platform's KLayout deck asks (docs/notes/flow-drc-deck.md).
set zq_tech [ord::get_db_tech]

# 1. M4..M7 end-of-line keep-out (deck: M4.S.5, minimum parallel run length
# of two M4 on adjacent tracks, 44 nm).  The LEF's EOLKEEPOUT ... EXTENSION
# backward side forward CORNERONLY has a side extension of 0.02425 um on
# M4/M5 and 0.03225 um on M6/M7, a quarter of a nanometre past the edge of a
# wire on the adjacent track (spacing 0.024, 0.032 um): a line end beside a
# wire end on the adjacent track counts.  The database holds 1000 units a
# micron and reads the extension as 24 (32) units, exactly the spacing, so
# the neighbour's edge lies on the keep-out's border and the router let line
# ends overlap a neighbour on the adjacent track by 1 to 12 nm (38 markers).
# The side extension becomes one unit more than the layer's spacing, the
# nearest database value at or above the LEF's own; backward and forward
# extensions, width and CORNERONLY stay as the LEF writes them.
foreach zq_name {M4 M5 M6 M7} {
  set zq_layer [$zq_tech findLayer $zq_name]
  set zq_space [$zq_layer getSpacing]
  foreach zq_rule [$zq_layer getTechLayerEolKeepOutRules] {
    set zq_side [$zq_rule getSideExt]
    if { $zq_side <= $zq_space } {
      $zq_rule setSideExt [expr { $zq_space + 1 }]
      puts "drt_rules: $zq_name EOLKEEPOUT side extension $zq_side -> [$zq_rule getSideExt] (spacing $zq_space)"
    }
  }
}

# 2. V1 cut to cut (deck: V1.S.2 to V1.S.4, corner-to-corner spacing of two
# V1 23, 30 and 27 nm by the M2 end-caps each side has; V1.S.1, 18 nm between
# cuts aligned on adjacent tracks).  The LEF gives V1 one spacing, 0.018 um,
# so the router put cuts of two nets diagonally on adjacent M1 and M2 tracks
# (centres 36 nm apart in x and y, corners 25.5 nm apart), which the deck
# marks as V1.S.4 (4 markers in the CI run of fbb1334, 11 in attempt 1 of
# docs/notes/flow-drc-deck.md; each a diagonal pair).  The V1 spacing becomes 27 nm (V1.S.4's
# figure), which forbids the diagonal pair.  The only cuts it also keeps
# apart are cuts 18 nm apart edge to edge: on one M2 track two nets' M2
# enclosures (28 nm) would overlap anyway, and aligned cuts on adjacent
# tracks (centres 36 nm apart in y, same x) occur nowhere in either routed
# layout; the power rails' V1 arrays (36 nm pitch) are fixed shapes, and the
# nearest signal track lies 45 nm from a rail.
set zq_v1 [$zq_tech findLayer V1]
foreach zq_rule [$zq_v1 getV54SpacingRules] {
  set zq_was [$zq_rule getSpacing]
  if { $zq_was < 27 } {
    $zq_rule setSpacing 27
    puts "drt_rules: V1 cut spacing $zq_was -> [$zq_rule getSpacing]"
  }
}
