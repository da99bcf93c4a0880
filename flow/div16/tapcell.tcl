# Well taps: a cideq_tap at both ends of every row and at most
# CIDEQ_TAP_DISTANCE um (start to start) apart in between, so every N+/P+ Activ
# is well inside the kit's 20 um latch-up reach (LU.a through the NWell, LU.b).
# Placed directly (FIRM) instead of OpenROAD's `tapcell`, whose checkerboard
# put no tap at all into a 14.4 um row with -distance 15.
cut_rows
set block [ord::get_db_block]
set master [[ord::get_db] findMaster cideq_tap]
if { $master == "NULL" } { error "no cideq_tap in the libraries" }
set tap_w [$master getWidth]
set dbu [$block getDbUnitsPerMicron]
set step [expr { int($::env(CIDEQ_TAP_DISTANCE) * $dbu) }]
set n 0
set r 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set site_w [[$row getSite] getWidth]
  set x0 [$box xMin]
  set x1 [expr { [$box xMax] - $tap_w }]
  set xs [list $x0]
  for { set x [expr { $x0 + $step }] } { $x < $x1 } { incr x $step } {
    lappend xs [expr { $x0 + (($x - $x0) / $site_w) * $site_w }]
  }
  if { $x1 > [lindex $xs end] } { lappend xs $x1 }
  set k 0
  foreach x $xs {
    if { $k > 0 && $x < [lindex $xs [expr { $k - 1 }]] + $tap_w } { incr k; continue }
    set inst [odb::dbInst_create $block $master "TAP_${r}_${k}"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [$box yMin]
    $inst setPlacementStatus FIRM
    incr n
    incr k
  }
  incr r
}
puts "cideq tapcell: placed $n cideq_tap in $r rows, at most $::env(CIDEQ_TAP_DISTANCE) um apart"
