# Output cells, delays from clk and edges of the routed sequencer at the typical Liberty,
# for the d_cosim bridges in benches/pa_seq_rtl.inc

set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set flow_home [expr {[info exists ::env(FLOW_HOME)] ? $::env(FLOW_HOME) : "/opt/orfs/flow"}]
set odb build/flow/results/ihp-sg13g2/pa_seq/base/6_final.odb
if {![file exists $odb]} {
  puts stderr "output_edges: $odb is missing; run make flow first"
  exit 1
}

read_liberty $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $odb
set ::clock_tree_built 1
read_sdc flow/pa_seq/constraint.sdc
# nominal delays, without the sign-off derate
set_timing_derate -early 1.0
set_timing_derate -late 1.0

# Wire parasitics as the flow bench extracts them
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $flow_home/platforms/ihp-sg13g2/rcx_patterns.rules
file mkdir build/flow/output_edges
write_spef build/flow/output_edges/pa_seq.spef
read_spef build/flow/output_edges/pa_seq.spef

proc port_arrival {path_ends} {
  set points [get_property [lindex $path_ends 0] points]
  return [get_property [lindex $points end] arrival]
}

# Clock edge to port, 50 % to 50 %, and the port's 20 % to 80 % transition, in ns
foreach port {drv_on rf_on clamp bias_on fast ready lp_on} {
  set driver [lindex [get_pins -of_objects [get_nets $port] -filter "direction == output"] 0]
  set cell [get_property [get_cells -of_objects $driver] ref_name]
  set pin [get_ports $port]
  set rise_delay [port_arrival [find_timing_paths -rise_to $pin]]
  set fall_delay [port_arrival [find_timing_paths -fall_to $pin]]
  set rise_slew [get_property $pin slew_max_rise]
  set fall_slew [get_property $pin slew_max_fall]
  puts [format "%-8s %-14s delay rise %.4f fall %.4f  transition rise %.4f fall %.4f" \
    $port $cell $rise_delay $fall_delay $rise_slew $fall_slew]
}
