# Colser row cutting

# Cut the rows around every macro
lassign $::env(MACRO_PLACE_HALO) halo_x halo_y
puts "flow: cutting the rows around the macros, halo $halo_x um by $halo_y um"
cut_rows -halo_width_x $halo_x -halo_width_y $halo_y

# Drop the short row segments between macros
# A segment that reaches neither side of the core is joined only by the TopMetal1 straps
# that cross it whole, and one narrower than a strap pitch and width may miss a net's strap.
set block [ord::get_db_block]
set core [$block getCoreArea]
set units [$block getDefUnits]
set least [expr { round(($::env(COLSER_STRAP_PITCH) + $::env(COLSER_STRAP_WIDTH)) * $units) }]
foreach row [$block getRows] {
  set box [$row getBBox]
  if { [$box xMin] > [$core xMin] && [$box xMax] < [$core xMax] && [$box dx] < $least } {
    puts [format "flow: dropping row %s, %.2f um wide between macros" [$row getName] \
      [expr { double([$box dx]) / $units }]]
    odb::dbRow_destroy $row
  }
}
