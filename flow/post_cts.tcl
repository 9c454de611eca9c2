# TIMING REPAIR ON THE BUILT TREE
# The port budgets take a reference pin once the tree is built, so the SDC is read
# again before the repair that the stock CTS step skips.
set ::clock_tree_built 1
read_sdc $::env(SEQ_SDC_FILE)
estimate_parasitics -placement
repair_timing_helper

set result [catch { detailed_placement } message]
if { $result != 0 } {
  error "detailed placement after the post-CTS repair failed: $message"
}
check_placement -verbose
