# Well/substrate taps. obpcell__tap_2's li1 and mcons reach 0.09 um from the row edge, so a
# tap must sit in the same columns as the taps of the neighbouring rows (mirrored about the
# shared rail), not in tapcell's checkerboard. (OpenROAD's `tapcell -distance 14` puts one
# tap every 28 um per row, offset by 14 um in alternate rows; in a 26 um wide core it left
# every other row without a tap.) obp_tap_columns places them in fixed columns,
# every row, at most TAP_DISTANCE_UM apart (the kit's latch-up rule asks for a tap within
# 15 um of every diffusion; columns 28 um apart keep every point within 13.6 um of a tap's
# edge, and leave 27 um between them for the widest cell, fa_1 at 14.7 um; Magic's LU rules
# check the merged block).
proc obp_tap_columns {master_name distance_um} {
  set block  [ord::get_db_block]
  set db     [ord::get_db]
  set master [$db findMaster $master_name]
  if {$master == "NULL"} { error "tapcell: no master $master_name" }
  set dbu    [$block getDefUnits]
  set tap_w  [$master getWidth]
  set rows   [$block getRows]
  set site_w [[[lindex $rows 0] getSite] getWidth]
  set core   [$block getCoreArea]
  set x0     [$core xMin]
  set x1     [$core xMax]
  set pitch  [expr {int(round($distance_um * $dbu)) / $site_w * $site_w}]
  # columns: at the left edge, then every pitch; the last one flush with the right edge
  set xs {}
  for {set x $x0} {$x + $tap_w <= $x1} {incr x $pitch} { lappend xs $x }
  set xr [expr {$x0 + (($x1 - $x0 - $tap_w) / $site_w) * $site_w}]
  # (unless it would overlap the last column, which is then within a tap width of the edge)
  if {$xr >= [lindex $xs end] + $tap_w} { lappend xs $xr }
  set n 0
  foreach row $rows {
    set y      [[$row getBBox] yMin]
    set orient [$row getOrient]
    foreach x $xs {
      set inst [odb::dbInst_create $block $master [format "TAP_%d" $n]]
      $inst setOrient $orient
      $inst setLocation $x $y
      $inst setPlacementStatus FIRM
      incr n
    }
  }
  puts "obp_tap_columns: $n taps of $master_name in [llength $xs] columns x [llength $rows] rows"
}

obp_tap_columns $::env(TAP_CELL_NAME) [expr {[info exists ::env(TAP_DISTANCE_UM)] ? $::env(TAP_DISTANCE_UM) : 28}]
