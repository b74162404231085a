# Colser macro grid sweep

# Read the floorplan with the macros placed and the rows whole
set odb_file $::env(RESULTS_DIR)/2_2_floorplan_macro.odb
if { ![file exists $odb_file] } {
  puts stderr "sweep: $odb_file is missing; run make block first"
  exit 1
}
read_db $odb_file
set block [ord::get_db_block]
set units [$block getDefUnits]
set flop [$block findInst flop0]
if { $flop == "NULL" } {
  puts stderr "sweep: $odb_file holds no flop0"
  exit 1
}

# Keep the rows, to lay them again before each cut
set rows {}
foreach row [$block getRows] {
  lappend rows [list [$row getName] [$row getSite] {*}[$row getOrigin] [$row getOrient] \
    [$row getDirection] [$row getSiteCount] [$row getSpacing]]
}

proc restore_rows { block rows } {
  foreach row [$block getRows] {
    odb::dbRow_destroy $row
  }
  foreach row $rows {
    odb::dbRow_create $block {*}$row
  }
}

# Move an instance so that its outline starts at x y in the given orientation
proc move { inst x y orient } {
  $inst setPlacementStatus PLACED
  $inst setOrient $orient
  $inst setLocation $x $y
  set box [$inst getBBox]
  $inst setLocation [expr { 2 * $x - [$box xMin] }] [expr { 2 * $y - [$box yMin] }]
  $inst setPlacementStatus LOCKED
}

# Quiet the messages that every step repeats
foreach {tool id} {PDN 1 PDN 7 PDN 110 ODB 303 ODB 383 PSM 40} {
  suppress_message $tool $id
}

# Lay the grid once, so that each step can rip it up
source $::env(PDN_TCL)
pdngen

# Sweep flop0 over the width of the core and one pair of rows, in every orientation
# x moves in half sites and y in tracks, from the position that the macro placer chose.
# SWEEP_ORIENTATIONS and SWEEP_SPAN (um) narrow the sweep for the unit tests. Each step cuts
# the rows and lays the grid with the flow's own scripts.
set orientations {R0 MX MY R180}
if { [info exists ::env(SWEEP_ORIENTATIONS)] } {
  set orientations $::env(SWEEP_ORIENTATIONS)
}
set span 7.56
if { [info exists ::env(SWEEP_SPAN)] } {
  set span $::env(SWEEP_SPAN)
}
set core [$block getCoreArea]
set width [[$flop getMaster] getWidth]
set step_x [expr { round(0.24 * $units) }]
set step_y [expr { round(0.42 * $units) }]
set span [expr { round($span * $units) }]
lassign [$flop getLocation] start_x start_y
set positions 0
set failures {}
foreach orient $orientations {
  for { set y $start_y } { $y < $start_y + $span } { incr y $step_y } {
    for { set x [$core xMin] } { $x + $width <= [$core xMax] } { incr x $step_x } {
      pdngen -ripup
      pdngen -reset
      restore_rows $block $rows
      move $flop $x $y $orient
      source $::env(TAPCELL_TCL)
      source $::env(PDN_TCL)
      pdngen
      incr positions
      foreach net {VDD VSS} {
        if { [catch { check_power_grid -net $net -floorplanning }] } {
          lappend failures [format "%s at %.3f um %.3f um %s" $net \
            [expr { double($x) / $units }] [expr { double($y) / $units }] $orient]
        }
      }
    }
  }
  puts "sweep: $orient done, $positions positions so far, [llength $failures] grids with a loose shape or pin"
}

# Report the positions where a grid missed a shape or a pin
foreach failure [lrange $failures 0 19] {
  puts "sweep: $failure misses a shape or a pin"
}
puts "sweep: $positions positions of flop0, [llength $failures] grids with a loose shape or pin"
if { [llength $failures] } {
  exit 1
}
