# Sign-off timing and routing figures of the routed sequencer, from make flow's result

set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set platform $flow_home/platforms/ihp-sg13g2
set results build/flow/results/ihp-sg13g2/pa_seq/base
set work $::env(SIGNOFF_DIR)
set odb $results/6_final.odb

if {![file exists $odb]} {
  puts stderr "flow: $odb is missing; run make flow first"
  exit 1
}

# Corners and the routed design
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $odb

# Routing: the router's own rule check on the final layout, and antennas. This runs
# ahead of the extraction, which leaves the checker reporting shorts on a clean layout.
drt::check_drc -output_file $work/drc.rpt
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL"} {
  puts stderr "flow: the rule check left no markers category"
  exit 1
}
set markers [$category getMarkerCount]
set antennas [check_antennas -report_file $work/antennas.rpt]
puts "route_violations = [expr {$markers + $antennas}]"

set ::clock_tree_built 1
read_sdc flow/pa_seq/constraint.sdc

# Parasitics of the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $work/pa_seq.spef
read_spef -corner slow $work/pa_seq.spef
read_spef -corner fast $work/pa_seq.spef

# Every endpoint must be timed.
check_setup -verbose > $work/check_setup.rpt
if {[file size $work/check_setup.rpt] > 0} {
  puts stderr "flow: check_setup found problems, see $work/check_setup.rpt"
  exit 1
}

set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [sta::worst_slack -max -corner $corner]
  set corner_hold [sta::worst_slack -min -corner $corner]
  puts [format "setup_slack_%s_ns = %.4f" $corner $corner_setup]
  puts [format "hold_slack_%s_ns = %.4f" $corner $corner_hold]
  lappend setup $corner_setup
  lappend hold $corner_hold
  report_checks -path_delay max -corner $corner -format full_clock_expanded > $work/setup_$corner.rpt
  report_checks -path_delay min -corner $corner -format full_clock_expanded > $work/hold_$corner.rpt
}
puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
