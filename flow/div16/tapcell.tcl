# Well taps: a cideq_tap at both ends of every row and, where the row is longer
# than CIDEQ_TAP_DISTANCE um, more taps spread evenly so that neighbouring taps
# are at most that far apart (start to start).  Every N+/P+ Activ is then within
# half that distance of a tap, well inside the kit's 20 um latch-up reach (LU.a
# through the NWell, LU.b).  Placed directly (FIRM): OpenROAD's `tapcell`
# checkerboard put no tap at all into a 14.4 um row with -distance 15, and a
# fixed pitch leaves short row ends that no cell fits in.
cut_rows
set block [ord::get_db_block]
set master [[ord::get_db] findMaster cideq_tap]
if { $master == "NULL" } { error "no cideq_tap in the libraries" }
set tap_w [$master getWidth]
set dbu [$block getDbUnitsPerMicron]
set dmax [expr { int($::env(CIDEQ_TAP_DISTANCE) * $dbu) }]
set n 0
set r 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set site_w [[$row getSite] getWidth]
  set x0 [$box xMin]
  set span [expr { [$box xMax] - $tap_w - $x0 }]
  set gaps [expr { max(1, int(ceil(double($span) / $dmax))) }]
  set k 0
  for { set i 0 } { $i <= $gaps } { incr i } {
    # evenly spread, rounded down to the site grid (the last one lands on the row end)
    set x [expr { $x0 + (($span * $i / $gaps) / $site_w) * $site_w }]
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
