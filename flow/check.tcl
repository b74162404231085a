# Colser block check

# Read the final block
set odb_file $::env(BLOCK_ODB)
if { ![file exists $odb_file] } {
  puts stderr "flow: $odb_file is missing; run make block first"
  exit 1
}
read_db $odb_file
set block [ord::get_db_block]
set units [$block getDefUnits]
set colser_cells {hzinv_1 hzlat_1 hzdff_1}

# Name a count of instances
proc instances_text { count } {
  return [expr { $count == 1 ? "1 instance" : "$count instances" }]
}

# Check that the explicit instances survived
# The floorplan's eliminate_dead_logic removes a flip-flop whose only loads are INOUT
# pins, so a LEF that loses the pin directions of hzinv_1 shows up here.
puts "flow: checking the explicit instances"
set wanted {
  launch_copy1 sg13g2_dfrbp_1
  launch_copy2 sg13g2_dfrbp_1
  stage0 hzinv_1
  stage1 hzinv_1
  stage2 hzinv_1
  capture_copy1 sg13g2_dfrbp_1
  capture_copy2 sg13g2_dfrbp_1
  latch hzlat_1
  held_copy1 sg13g2_dfrbp_1
  held_copy2 sg13g2_dfrbp_1
  clock_copy1 sg13g2_buf_1
  clock_copy2 sg13g2_buf_1
  flop0 hzdff_1
  flop1 hzdff_1
}
set missing {}
dict for {name master} $wanted {
  set inst [$block findInst $name]
  if { $inst == "NULL" || [[$inst getMaster] getName] != $master } {
    lappend missing "$name ($master)"
  }
}
if { [llength $missing] } {
  puts stderr "flow: the final block lacks [join $missing {, }]"
  exit 1
}

# Report where the placers put the latch and the flip-flops
foreach name {latch flop0 flop1} {
  set inst [$block findInst $name]
  lassign [$inst getLocation] x y
  puts [format "flow: %s (%s) %s at %.3f um %.3f um, %s" $name [[$inst getMaster] getName] \
    [string tolower [$inst getPlacementStatus]] [expr { double($x) / $units }] \
    [expr { double($y) / $units }] [$inst getOrient]]
}

# Check that the grid reaches every supply shape and pin
# The rails of hzdff_1 lie off the row followpins, so only the vias under the TopMetal1
# straps join them.
foreach net {VDD VSS} {
  puts "flow: checking the $net grid"
  if { [catch { check_power_grid -net $net }] } {
    puts stderr "flow: the $net grid misses a shape or a pin (see PSM-0038 and PSM-0039 above)"
    exit 1
  }
}

# Count the cells, leaving out fill and decap
set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [regexp {_(fill|decap)_} [$master getName]] } {
    continue
  }
  incr cells
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}

# Report the die, the core and the utilisation
set die [$block getDieArea]
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] }]
puts [format "flow: die %.2f um x %.2f um, core %.2f um x %.2f um" \
  [expr { double([$die dx]) / $units }] [expr { double([$die dy]) / $units }] \
  [expr { double([$core dx]) / $units }] [expr { double([$core dy]) / $units }]]
puts [format "flow: %d cells (%d with fill and decap), %.1f um2, core utilisation %.1f%%" \
  $cells [llength [$block getInsts]] [expr { $area / double($units) / $units }] \
  [expr { 100.0 * $area / $core_area }]]

# Sum the routed length of every net but the supplies
# Take the centre line of each segment, as the detailed router does for its own figure.
set decoder [odb::dbWireDecoder]
set path_ops [list $odb::dbWireDecoder_PATH $odb::dbWireDecoder_JUNCTION \
  $odb::dbWireDecoder_SHORT $odb::dbWireDecoder_VWIRE]
set point_ops [list $odb::dbWireDecoder_POINT $odb::dbWireDecoder_POINT_EXT]
set length 0
set routed_nets 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set wire [$net getWire]
  if { $wire == "NULL" } {
    continue
  }
  incr routed_nets
  $decoder begin $wire
  set previous {}
  while { [set op [$decoder next]] != $odb::dbWireDecoder_END_DECODE } {
    if { $op in $path_ops } {
      set previous {}
    } elseif { $op in $point_ops } {
      lassign [$decoder getPoint] x y
      if { [llength $previous] } {
        lassign $previous previous_x previous_y
        incr length [expr { abs($x - $previous_x) + abs($y - $previous_y) }]
      }
      set previous [list $x $y]
    }
  }
}
if { !$routed_nets } {
  puts stderr "flow: the final block holds no routed net"
  exit 1
}
set lines {}
lappend lines [format "routed wire length %.1f um over %d signal nets, clock included" \
  [expr { double($length) / $units }] $routed_nets]

# Count the instances of each master
set instances [dict create]
foreach inst [$block getInsts] {
  dict incr instances [[$inst getMaster] getName]
}
foreach name $colser_cells {
  if { ![dict exists $instances $name] } {
    puts stderr "flow: the final block holds no $name"
    exit 1
  }
}

# Count the Metal2 pin and obstruction shapes of each master
# The masters in the odb hold their LEF geometry as read, one box for each RECT.
set totals [dict create colser {0 0} kit {0 0}]
foreach name [lsort [dict keys $instances]] {
  set master [[ord::get_db] findMaster $name]
  if { $master == "NULL" } {
    puts stderr "flow: the final odb has no master $name"
    exit 1
  }
  if { $name in $colser_cells } {
    set group colser
  } elseif { [string match sg13g2_* $name] } {
    set group kit
  } else {
    puts stderr "flow: $name is neither a Colser nor a kit cell"
    exit 1
  }
  set boxes [$master getObstructions]
  foreach mterm [$master getMTerms] {
    foreach mpin [$mterm getMPins] {
      lappend boxes {*}[$mpin getGeometry]
    }
  }
  set shapes 0
  foreach box $boxes {
    set layer [$box getTechLayer]
    if { $layer != "NULL" && [$layer getName] == "Metal2" } {
      incr shapes
    }
  }
  set count [dict get $instances $name]
  lassign [dict get $totals $group] group_shapes group_instances
  dict set totals $group [list [expr { $group_shapes + $shapes * $count }] [expr { $group_instances + $count }]]
  lappend lines [format "Metal2 shapes of %s %d per instance, %d in %s" \
    $name $shapes [expr { $shapes * $count }] [instances_text $count]]
}
foreach {group label} {colser "Colser cells" kit "kit cells"} {
  lassign [dict get $totals $group] group_shapes group_instances
  lappend lines [format "Metal2 shapes of %s %d in %s" $label $group_shapes [instances_text $group_instances]]
}

# Print the report and keep a copy beside the odb
set report_file [file join [file dirname $odb_file] metal2.txt]
set report [open $report_file w]
foreach line $lines {
  puts "flow: $line"
  puts $report $line
}
close $report
puts "flow: wrote $report_file"
