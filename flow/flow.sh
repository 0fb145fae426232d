#!/bin/sh
# flow/flow.sh: the logic of rtl/ through OpenROAD-flow-scripts' stock asap7
# platform (flow/config.mk, flow/zq_logic.sdc), from a clean build/flow:
# synthesis, floorplan, placement, clock trees, routing (the router checks
# its result against the technology's rules), the final report and GDS;
# with ZQ_DECK=1 also the platform's KLayout DRC deck on the GDS (make drc).
# Then the routed result timed at the slow and at the fast corner, each
# corner alone in its own openroad session (flow/report.tcl).  One thread
# for OpenROAD and yosys (NUM_CORES=1), one process at a time; the deck
# runs KLayout with the threads it asks for itself (8).
# Reports for benches/flow.py:
#   build/flow/zq_timing_slow.rpt, build/flow/zq_timing_fast.rpt
#   build/flow/logs/asap7/zq_logic/base/5_2_route.log       (router)
#   build/flow/reports/asap7/zq_logic/base/6_drc.lyrdb      (deck, ZQ_DECK=1)
set -eu
: "${FLOW_HOME:?FLOW_HOME is not set}"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=$root/build/flow
rm -rf "$work"
mkdir -p "$work"
export NUM_CORES=1 OMP_NUM_THREADS=1
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$here/config.mk WORK_HOME=$work"
$orfs finish
if [ "${ZQ_DECK:-0}" = 1 ]; then $orfs drc; fi

for corner in slow fast; do
  var=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  libs=$($orfs -s "print-$var" | sed -n "s/^$var: *//p")
  [ -n "$libs" ] || { echo "flow.sh: no $var from the flow's settings" >&2; exit 1; }
  ZQ_CORNER=$corner ZQ_LIBS=$libs ZQ_SDC=$here/zq_logic.sdc \
  ZQ_RESULTS=$work/results/asap7/zq_logic/base \
  ZQ_LEFS="$($orfs -s print-TECH_LEF | sed -n 's/^TECH_LEF: *//p') $($orfs -s print-SC_LEF | sed -n 's/^SC_LEF: *//p')" \
  ZQ_REPORT=$work/zq_timing_$corner.rpt \
    openroad -exit -no_init -no_splash -threads 1 "$here/report.tcl" \
    > "$work/zq_timing_$corner.log" 2>&1 \
    || { echo "flow.sh: timing at $corner failed (log: $work/zq_timing_$corner.log)" >&2; exit 1; }
done
echo "flow.sh: done"
