# flow/report.tcl: the routed logic timed at one corner, alone in its session
# (openroad -exit -no_init -threads 1 flow/report.tcl, called by flow/flow.sh).
# Environment: ZQ_CORNER (slow or fast), ZQ_LIBS (that corner's Liberty),
# ZQ_LEFS, ZQ_RESULTS (the flow's results folder), ZQ_SDC (the project's
# SDC), ZQ_REPORT (the report written).
# Parasitics: the flow's own extraction of the routed layout (6_final.spef,
# OpenRCX with the platform's rules); clocks propagated through the built
# trees.  The report has one section a check, each opened by "== NAME" and
# holding "name = number" lines in ns, which benches/flow.py reads.
foreach v {ZQ_CORNER ZQ_LIBS ZQ_LEFS ZQ_RESULTS ZQ_SDC ZQ_REPORT} {
  if { ![info exists ::env($v)] || $::env($v) == "" } { error "report.tcl: $v is not set" }
}
set corner $::env(ZQ_CORNER)
foreach lef $::env(ZQ_LEFS) { read_lef $lef }
foreach lib $::env(ZQ_LIBS) { read_liberty $lib }
read_db $::env(ZQ_RESULTS)/6_final.odb
read_spef $::env(ZQ_RESULTS)/6_final.spef
read_sdc $::env(ZQ_SDC)
set_propagated_clock [all_clocks]

# a slack in ns from the timer's own unit (seconds, whatever the Liberty's
# unit); with no constrained path the slack is infinite, and the line says so
# in words, which the bench does not read as a number
proc ns { x } {
  if { abs($x) > 1e20 } { return "none (no constrained path)" }
  return [format %.4f [expr {$x * 1e9}]]
}

set f [open $::env(ZQ_REPORT) w]
puts $f "# zq_logic routed, corner $corner ([llength $::env(ZQ_LIBS)] Liberty files), SDC $::env(ZQ_SDC)"
puts $f "== setup"
puts $f "worst_slack_ns = [ns [sta::worst_slack_cmd max]]"
puts $f "violating_endpoints = [sta::endpoint_violation_count max]"
puts $f "== hold"
puts $f "worst_slack_ns = [ns [sta::worst_slack_cmd min]]"
puts $f "violating_endpoints = [sta::endpoint_violation_count min]"
# every endpoint constrained (check_setup's count, 0 when it warns of none),
# and the Liberty's slew and capacitance limits (it sets no fanout limit;
# sta::max_fanout_violation_count crashes openroad 26Q2 without one)
set tmp [file rootname $::env(ZQ_REPORT)]_check_setup.txt
check_setup -verbose -unconstrained_endpoints > $tmp
set ch [open $tmp r]
set n_unc 0
regexp {There (?:are|is) (\d+) unconstrained endpoint} [read $ch] -> n_unc
close $ch
puts $f "== constraints"
puts $f "unconstrained_endpoints = $n_unc"
puts $f "max_slew_violations = [sta::max_slew_violation_count]"
puts $f "max_capacitance_violations = [sta::max_capacitance_violation_count]"
close $f

# the worst paths, for a reader (not parsed)
set rpt [file rootname $::env(ZQ_REPORT)]_paths.rpt
report_worst_slack -max -digits 2 > $rpt
report_worst_slack -min -digits 2 >> $rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded >> $rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $rpt
report_check_types -max_slew -max_capacitance -violators >> $rpt
