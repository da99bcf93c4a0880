# Well taps: a cideq_tap at both ends of every row and, in between, as few more
# taps as keep every stretch of row without a tap at most CIDEQ_TAP_DISTANCE um
# long (run.sh sets it to 2 x tall.tap_distance, rules/rules.csv).
#
# "Apart" here is the GAP between neighbouring taps: from the right edge of one
# tap to the left edge of the next (start to start minus the tap width).  That
# is what `cideq check tall` measures: rule tall.d wants every N+/P+ Activ
# within tall.tap_distance of a ptap/ntap Activ, and the ptap and ntap of
# cideq_tap span the tap's whole width, so a row passes tall.d whatever cells
# fill it exactly when no gap is longer than 2 x tall.tap_distance (an Activ in
# the middle of the gap is half the gap from both taps).  The sign-off array
# (cideq.signoff.drc.abut_array, "no stretch of non-tap cells longer than
# tap_every") counts the same way.  Every Activ is then within tall.tap_distance
# of a tap, inside the kit's 20 um latch-up reach (LU.a through the NWell, LU.b).
#
# Whole sites only (integer arithmetic, no rounding of positions one by one):
#   gap_max   = floor(CIDEQ_TAP_DISTANCE / site width)     longest gap, sites
#   pitch_max = gap_max + tap width in sites                 start to start, sites
#   span      = row sites - tap sites                        start of the last tap
#   gaps      = ceil(span / pitch_max)
#   tap i     = floor(span * i / gaps), i = 0 .. gaps
# Neighbouring starts differ by at most ceil(span / gaps) <= pitch_max sites, so
# no gap exceeds gap_max; tap 0 is on the row's left end, tap `gaps` on its
# right end.  A row narrower than two taps gets one tap, on its left end (a
# one-site row is the tap itself).
# Placed directly (FIRM): OpenROAD's `tapcell` checkerboard put no tap at all
# into a 14.4 um row with -distance 15, and a fixed pitch leaves short row ends
# that no cell fits in.
cut_rows
set block [ord::get_db_block]
set master [[ord::get_db] findMaster cideq_tap]
if { $master == "NULL" } { error "cideq tapcell: no cideq_tap in the libraries" }
if { ![info exists ::env(CIDEQ_TAP_DISTANCE)] || ![string is double -strict $::env(CIDEQ_TAP_DISTANCE)]
     || $::env(CIDEQ_TAP_DISTANCE) <= 0 } {
  error "cideq tapcell: CIDEQ_TAP_DISTANCE must be a positive number of um"
}
set tap_w [$master getWidth]
set dbu [$block getDbUnitsPerMicron]
set dmax [expr { int(round($::env(CIDEQ_TAP_DISTANCE) * $dbu)) }]
set n 0
set r 0
foreach row [$block getRows] {
  set box [$row getBBox]
  set site_w [[$row getSite] getWidth]
  set x0 [$box xMin]
  set row_w [expr { [$box xMax] - $x0 }]
  if { $tap_w % $site_w || $row_w % $site_w } {
    error "cideq tapcell: row [$row getName]: tap ($tap_w) or row ($row_w) not a whole number of sites of $site_w dbu"
  }
  set tap_s [expr { $tap_w / $site_w }]
  set row_s [expr { $row_w / $site_w }]
  if { $row_s < $tap_s } { error "cideq tapcell: row [$row getName] ($row_s sites) is narrower than cideq_tap" }
  set gap_max [expr { $dmax / $site_w }]
  set pitch_max [expr { $gap_max + $tap_s }]
  set span [expr { $row_s - $tap_s }]
  set gaps [expr { $span < $tap_s ? 0 : ($span + $pitch_max - 1) / $pitch_max }]
  set prev ""
  for { set i 0 } { $i <= $gaps } { incr i } {
    set s [expr { $gaps ? $span * $i / $gaps : 0 }]
    if { $prev ne "" && ($s - $prev < $tap_s || $s - $prev - $tap_s > $gap_max) } {
      error "cideq tapcell: row [$row getName]: taps at sites $prev and $s break the spacing"
    }
    set inst [odb::dbInst_create $block $master "TAP_${r}_${i}"]
    $inst setOrient [$row getOrient]
    $inst setLocation [expr { $x0 + $s * $site_w }] [$box yMin]
    $inst setPlacementStatus FIRM
    set prev $s
    incr n
  }
  incr r
}
puts "cideq tapcell: placed $n cideq_tap in $r rows, gaps between taps at most $::env(CIDEQ_TAP_DISTANCE) um"
