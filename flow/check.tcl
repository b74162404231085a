# Colser block check

read_db $::env(BLOCK_ODB)
set block [ord::get_db_block]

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
set units [$block getDefUnits]
set die [$block getDieArea]
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] }]
puts [format "flow: die %.2f um x %.2f um, core %.2f um x %.2f um" \
  [expr { double([$die dx]) / $units }] [expr { double([$die dy]) / $units }] \
  [expr { double([$core dx]) / $units }] [expr { double([$core dy]) / $units }]]
puts [format "flow: %d cells (%d with fill and decap), %.1f um2, core utilisation %.1f%%" \
  $cells [llength [$block getInsts]] [expr { $area / double($units) / $units }] \
  [expr { 100.0 * $area / $core_area }]]
