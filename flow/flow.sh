#!/bin/sh
# flow/flow.sh: the logic of rtl/ through OpenROAD-flow-scripts' stock asap7
# platform (flow/config.mk, flow/zq_logic.sdc), in stages that
# benches/flow.py runs one after the other, each holding as many of the
# machine's process slots as it has threads:
#   flow.sh front    a clean build/flow; synthesis, floorplan, placement,
#                    clock trees (one thread)
#   flow.sh route    global and detailed routing (the router checks its
#                    result against the technology's rules) and the fill
#                    cells, with NUM_CORES threads (benches/flow.py: 4)
#   flow.sh finish   the final report, the extracted parasitics and the GDS
#                    (one thread)
#   flow.sh deck     the platform's KLayout DRC deck on the GDS (make drc;
#                    its hierarchical mode keeps one core busy)
#   flow.sh timing   the routed result timed at the slow and at the fast
#                    corner, each corner alone in its own openroad session
#                    (flow/report.tcl, one thread)
#   flow.sh          every stage in that order, the deck only with ZQ_DECK=1
# Reports for benches/flow.py:
#   build/flow/zq_timing_slow.rpt, build/flow/zq_timing_fast.rpt
#   build/flow/logs/asap7/zq_logic/base/5_2_route.log       (router)
#   build/flow/reports/asap7/zq_logic/base/6_drc.lyrdb      (deck)
set -eu
: "${FLOW_HOME:?FLOW_HOME is not set}"
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=$root/build/flow
stage=${1:-all}
cores=${NUM_CORES:-1}
orfs="make -C $FLOW_HOME DESIGN_CONFIG=$here/config.mk WORK_HOME=$work"

front() {
  rm -rf "$work"
  mkdir -p "$work"
  NUM_CORES=1 OMP_NUM_THREADS=1 $orfs cts
}
route() { NUM_CORES=$cores OMP_NUM_THREADS=$cores $orfs route; }
finish() { NUM_CORES=1 OMP_NUM_THREADS=1 $orfs finish; }
deck() { NUM_CORES=1 OMP_NUM_THREADS=1 $orfs drc; }
timing() {
  for corner in slow fast; do
    var=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    libs=$(NUM_CORES=1 $orfs -s "print-$var" | sed -n "s/^$var: *//p")
    [ -n "$libs" ] || { echo "flow.sh: no $var from the flow's settings" >&2; exit 1; }
    ZQ_CORNER=$corner ZQ_LIBS=$libs ZQ_SDC=$here/zq_logic.sdc \
    ZQ_RESULTS=$work/results/asap7/zq_logic/base \
    ZQ_LEFS="$(NUM_CORES=1 $orfs -s print-TECH_LEF | sed -n 's/^TECH_LEF: *//p') $(NUM_CORES=1 $orfs -s print-SC_LEF | sed -n 's/^SC_LEF: *//p')" \
    ZQ_REPORT=$work/zq_timing_$corner.rpt \
      openroad -exit -no_init -no_splash -threads 1 "$here/report.tcl" \
      > "$work/zq_timing_$corner.log" 2>&1 \
      || { echo "flow.sh: timing at $corner failed (log: $work/zq_timing_$corner.log)" >&2; exit 1; }
  done
}

case "$stage" in
  front|route|finish|deck|timing) "$stage" ;;
  all)
    front; route; finish
    if [ "${ZQ_DECK:-0}" = 1 ]; then deck; fi
    timing ;;
  *) echo "flow.sh: unknown stage '$stage' (front, route, finish, deck, timing or none)" >&2; exit 2 ;;
esac
echo "flow.sh: $stage done"
