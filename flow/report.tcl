# Final timing and routing figures
set results $::env(RESULTS_DIR)
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# load the routed block at both corners
define_corners slow fast
read_liberty -corner slow $kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
source $::env(GAIN_CTRL_SDC)
read_spef $results/6_final.spef
report_parasitic_annotation -report_unannotated
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst setup and hold slack at each corner
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded
  report_checks -corner $corner -path_delay min -format full_clock_expanded
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts "report.tcl: $corner corner, setup slack $setup ns, hold slack $hold ns"
  if {![string is double -strict $setup] || ![string is double -strict $hold]
      || abs($setup) > 1e6 || abs($hold) > 1e6} {
    error "no constrained path at the $corner corner"
  }
  puts [format "slack_%s_ns = %.3f" $corner [expr {min($setup, $hold)}]]
}

# detailed-route violations kept in the block
set category [[ord::get_db_block] findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
  error "the routed block holds no DRC marker category"
}
puts "route_violations = [$category getMarkerCount]"
