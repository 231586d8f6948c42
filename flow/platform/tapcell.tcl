# Taps are placed by this script and not by tapcell, whose checkerboard leaves the ends of every other row a
# whole tap spacing from a tap. Here every row has its own taps, at most TAP_SPACING apart and no further than
# TAP_REACH from either row end.
set block [ord::get_db_block]
set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
if { $master == "NULL" } {
  utl::error FLW 901 "no tap cell $::env(TAP_CELL_NAME) in the LEF"
}
set units [$block getDbUnitsPerMicron]
set reach [expr { round($::env(XL_TAP_REACH) * $units) }]
set width [$master getWidth]

set count 0
foreach row [$block getRows] {
  set site [[$row getSite] getWidth]
  set spacing [expr { round($::env(XL_TAP_SPACING) * $units) / $site * $site }]
  set box [$row getBBox]
  set length [expr { [$box xMax] - [$box xMin] }]
  set taps [expr { max(1, int(ceil(double($length - $width - 2 * $reach) / $spacing)) + 1) }]
  set span [expr { ($taps - 1) * $spacing + $width }]
  if { $span > $length } {
    utl::error FLW 902 "row [$row getName] is too short for a tap"
  }
  set first [expr { [$box xMin] + ($length - $span) / 2 / $site * $site }]
  for { set n 0 } { $n < $taps } { incr n } {
    set inst [odb::dbInst_create $block $master "TAP_[incr count]"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr { $first + $n * $spacing }] [$box yMin]
    $inst setPlacementStatus LOCKED
  }
}
utl::info FLW 903 "placed $count taps"
