# Target lower left corners in micrometres. The placer would pull the ends of
# each long net together, so they are placed here and marked FIRM, which global
# and detailed placement leave alone.
set anchors {
  fanout_launch   20  20
  near_inverter   75  20
  mid_capture    200 140
  far_nand       415 410
  single_launch   20 410
  single_capture 330 280
  relay_buffer    20 300
  relay_capture  400 330
}

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]

# OCCUPIED SITES
# The tap cells are placed by now and must not be overlapped.
set rows [$block getRows]
set occupied [dict create]
foreach row $rows {
  set box [$row getBBox]
  set spans {}
  foreach inst [$block getInsts] {
    if {![$inst isPlaced]} {
      continue
    }
    set cell [$inst getBBox]
    if {[$cell yMin] < [$box yMax] && [$cell yMax] > [$box yMin]} {
      lappend spans [list [$cell xMin] [$cell xMax]]
    }
  }
  dict set occupied [$row getName] $spans
}

proc site_free {spans x0 x1} {
  foreach span $spans {
    if {$x0 < [lindex $span 1] && $x1 > [lindex $span 0]} {
      return 0
    }
  }
  return 1
}

# PLACEMENT
# Each anchor takes the row nearest its target and the first free sites at or
# right of the target x.
foreach {name x y} $anchors {
  set inst [$block findInst $name]
  if {$inst eq "NULL"} {
    error "anchor $name is not an instance of the design"
  }
  set width [[$inst getMaster] getWidth]
  set target_x [expr {round($x * $dbu)}]
  set target_y [expr {round($y * $dbu)}]

  set ranked {}
  foreach row $rows {
    lappend ranked [list [expr {abs([[$row getBBox] yMin] - $target_y)}] $row]
  }

  set placed 0
  foreach entry [lsort -integer -index 0 $ranked] {
    set row [lindex $entry 1]
    set box [$row getBBox]
    set pitch [$row getSpacing]
    set step [expr {max(0, ($target_x - [$box xMin] + $pitch - 1) / $pitch)}]
    set spans [dict get $occupied [$row getName]]
    for {set left [expr {[$box xMin] + $step * $pitch}]} {$left + $width <= [$box xMax]} {incr left $pitch} {
      if {[site_free $spans $left [expr {$left + $width}]]} {
        $inst setOrient [$row getOrient]
        $inst setLocation $left [$box yMin]
        $inst setPlacementStatus FIRM
        dict lappend occupied [$row getName] [list $left [expr {$left + $width}]]
        puts [format "anchor %s at %.2f %.2f um" $name [expr {double($left) / $dbu}] [expr {double([$box yMin]) / $dbu}]]
        set placed 1
        break
      }
    }
    if {$placed} {
      break
    }
  }
  if {!$placed} {
    error "no free sites for anchor $name"
  }
}
