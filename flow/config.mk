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

# hold repaired to 10 ps above zero (asap7 times in ps), so the routed
# result keeps positive hold slack after the last parasitics
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 0
