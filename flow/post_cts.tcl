# ----------------------------------------------------------------------------
# post_cts.tcl  Port budgets from the built tree, then timing repair
# ----------------------------------------------------------------------------

# The stock flow leaves SDC_FILE unset by now, so the path comes in under its
# own name.
set ::clock_tree_built 1
source $::env(ENGINE_SDC)

estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if {$result != 0} {
  error "Detailed placement after timing repair failed: $message"
}
check_placement -verbose
