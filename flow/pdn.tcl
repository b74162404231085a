# Colser power grid

# Build the platform's grid
source $::env(PLATFORM_DIR)/pdn.tcl

# Join the latch's VDD rail to the TopMetal1 strap above it
# Give the latch grid no straps of its own: the one via stack it needs lands where the VDD
# strap crosses the rail, and the VSS rail is shared with the row below.
puts "flow: adding the latch grid"
define_pdn_grid -macro -name latch -instances latch -voltage_domains {CORE}
add_pdn_connect -grid latch -layers {Metal1 TopMetal1}
