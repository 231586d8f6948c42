# The block must keep every instance and net as written. Otherwise timing-driven placement removes buffers,
# and the repair steps resize, swap or buffer cells.

# global_connect skips dont_touch instances and nets, so the supply pins are joined first and the supply
# nets stay open for the taps and fill cells added later
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells *]
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] == "SIGNAL" } {
    $net setDoNotTouch 1
  }
}
