# Colser row cutting

# Cut the rows around the HZ latch
lassign $::env(MACRO_PLACE_HALO) halo_x halo_y
puts "flow: cutting rows around the latch, halo $halo_x um by $halo_y um"
cut_rows -halo_width_x $halo_x -halo_width_y $halo_y
