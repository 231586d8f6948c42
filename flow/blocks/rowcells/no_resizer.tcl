# The resizer refuses to start on a library without a buffer cell (RSZ-0022, RSZ-0110). The block's netlist
# is dont_touch and its only clock is virtual, so where the flow has no switch for a step that starts the
# resizer, the step is replaced by a note.
proc repair_timing_helper { args } {
  puts "repair_timing skipped: every instance and net of the block is dont_touch"
}

proc repair_design_helper { } {
  puts "repair_design skipped: every instance and net of the block is dont_touch"
}

proc clock_tree_synthesis { args } {
  puts "clock_tree_synthesis skipped: the block has no clock net"
}
