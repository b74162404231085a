# Colser power grid

# Join the supplies
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Lay the core grid
# It is the platform's grid with TopMetal1 straps at COLSER_STRAP_PITCH instead of 75.6 um.
puts "flow: laying the core grid"
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1 TopMetal2}
add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width $::env(COLSER_STRAP_WIDTH) \
  -pitch $::env(COLSER_STRAP_PITCH) -offset {2.0} -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal2} -width {2.200} -pitch {75.6} -offset {13.600} \
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
add_pdn_connect -grid {grid} -layers {TopMetal1 TopMetal2}

# Join the rails of every hzdff_1 to the TopMetal1 straps above it
puts "flow: laying the hzdff_1 grid"
define_pdn_grid -macro -name {hzdff} -cells {hzdff_1} -voltage_domains {CORE}
add_pdn_connect -grid {hzdff} -layers {Metal1 TopMetal1}
