# ----------------------------------------------------------------------------
# timing.tcl  Routed engine timed at each corner with its parasitics
# ----------------------------------------------------------------------------

# Run through the stock flow's run target, which supplies config.mk's
# settings. The committed SDC is read, not the one that the flow wrote.

set results $::env(RESULTS_DIR)
set report  $::env(REPORTS_DIR)/engine_timing.rpt
file delete -force $report

# ============================================================================
# Design
# ============================================================================

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(ENGINE_SDC)

report_parasitic_annotation -report_unannotated
check_setup -verbose

# ============================================================================
# Cells
# ============================================================================

# Fill, decap and tap cells are left out of the count.
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
  set master [[$instance getMaster] getName]
  if {![regexp {__(fill|decap|tapvpwrvgnd)_} $master]} {
    incr cells
  }
}

# ============================================================================
# Slack
# ============================================================================

set out [open $report w]
puts $out "# written by flow/timing.tcl from $results"
puts $out "cells $cells"
foreach corner $::env(CORNERS) {
  puts $out [format "setup %s %.4f" $corner [worst_slack -max -corner $corner]]
  puts $out [format "hold %s %.4f" $corner [worst_slack -min -corner $corner]]
  report_checks -path_delay max -corner $corner -fields {slew cap fanout}
  report_checks -path_delay min -corner $corner -fields {slew cap fanout}
}
close $out
