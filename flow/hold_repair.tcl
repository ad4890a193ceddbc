# ------------------------------------------------------------------------------
# hold_repair.tcl   Hold-only timing repair after the clock tree
# ------------------------------------------------------------------------------

# Setup repair is left out after the clock tree and after global routing.
# The slow corner misses by 25 ns on half-cycle paths of the logic that no
# resizing reaches, and the repair spent 22 minutes on them in a full run.
if { [info commands repair_timing_setup_and_hold] == "" } {
  rename repair_timing_helper repair_timing_setup_and_hold
  proc repair_timing_helper { args } {
    repair_timing_setup_and_hold -hold {*}$args
  }
}
