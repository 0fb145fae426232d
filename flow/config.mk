# flow/config.mk: OpenROAD-flow-scripts' stock asap7 platform on the logic of
# rtl/ (top zq_logic).  Run by flow/flow.sh as
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<project>/build/flow
# Outputs stay under build/ (never committed).
ZQ_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ZQ_ROOT := $(abspath $(ZQ_FLOW)/..)

export PLATFORM        = asap7
export DESIGN_NAME     = zq_logic
export DESIGN_NICKNAME = zq_logic

# the RTL as the logic bench simulates it (SystemVerilog: yosys' built-in
# read_slang)
export VERILOG_FILES       = $(sort $(wildcard $(ZQ_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(ZQ_FLOW)/zq_logic.sdc

# LVT cells, as every other logic cell of the product (the kit's
# asap7sc7p5t_28_L); the platform's default would be RVT
export ASAP7_USE_VT = LVT

# cells kept out of synthesis, placement and the repair steps.  The first
# four patterns are the platform's own list (its config.mk sets the variable
# with `=` after this file, hence `override`); the rest are this flow's, each
# with what the platform's KLayout deck marks on it in the CI run of fbb1334
# (docs/notes/flow-drc-deck.md):
#   AND3x1, OR3x1  M1.S.2 (34 of its 35 markers): the router lands its
#                  V1 on the bottom stub of output Y 9 nm off the stub's
#                  centre, so the via's M1 pad sits 20 nm under Y's
#                  horizontal bar (the deck asks 25 nm to an edge longer than
#                  36 nm); on the platform's own gcd the same 9 markers;
#                  AND3x2/OR3x2 (another Y) take their place
#   AOI21x1, OAI21x1  M1.S.6 (all 12): the V1's M1 pad on input A1/B lands
#                  corner to corner, under 20 nm, with the cell's other pin
#   AO211x2        GATE.ACTIVE.S.4 inside the cell's own layout (the deck
#                  marks a lone instance of it)
#   AO31x2         M1.S.2 and M1.S.6 in attempt 1 of docs/notes/flow-drc-deck.md (3 instances):
#                  the V1's M1 pad beside input A2 within 20 nm of the cell's
#                  own M1 beside it
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
  AND3x1_ASAP7_75t_* OR3x1_ASAP7_75t_* AOI21x1_ASAP7_75t_* \
  OAI21x1_ASAP7_75t_* AO211x2_ASAP7_75t_* AO31x2_ASAP7_75t_*

# synthesis and the single-corner steps at the slow corner (the platform's
# default is the fast one); the repair steps and the final report time both
# the slow (WC: SS, 0.63 V, 100 C) and the fast (BC: FF, 0.77 V, 25 C) NLDM
# sets
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# a small square core at 45 % utilisation leaves the router room on the
# stock M2..M7 stack (global routing used 9 % of it); neither a sparser
# (40 %, density 0.50) nor a denser (65 %, 0.75) core made the detailed
# router's passes shorter (docs/notes/flow-route-cpu.md)
export CORE_UTILIZATION  = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# the detailed router takes the access points that global routing's
# pin_access has just computed and stored (the stock flow computes them
# twice, 2.3 CPU minutes each time here)
export DETAILED_ROUTE_ARGS = -no_pin_access -drc_report_iter_step 5 -verbose 1

# at the start of global routing, before the pins' access points: two rules
# of the router's technology made as strict as the platform's deck
# (flow/drt_rules.tcl): M4..M7's end-of-line keep-out as the LEF writes it
# (the 1 nm database rounds its side extension down onto the adjacent track's
# edge; deck M4.S.5), and 27 nm between V1 cuts (the LEF's 18 nm let two nets'
# cuts sit diagonally on adjacent tracks; deck V1.S.4)
export PRE_GLOBAL_ROUTE_TCL = $(ZQ_FLOW)/drt_rules.tcl

# signals and clocks routed on M2..M5 (the platform: M7).  Global routing puts
# no demand on M6 or M7 (0 % in the CI run of fbb1334 and in attempt 1 of docs/notes/flow-drc-deck.md), but the
# detailed router took M6 for one net (net450, 3 um) in attempt 1, through
# the LEF's default VIA56, whose own layout the deck marks (V5.M6.AUX.2; a
# lone VIA56 gets the same marker).  The power grid's M5/M6 straps and the
# pins (M4, M5) are not routing layers of this setting.
export MAX_ROUTING_LAYER = M5

# hold repaired to 10 ps above zero (asap7 times in ps), so the routed
# result keeps positive hold slack after the last parasitics
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0
