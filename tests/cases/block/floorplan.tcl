# One-flop floorplan for the grid sweep test

# Read the kit and the flip-flop
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
read_lef $::env(COLSER_ROOT)/lef/hzdff_1.lef
read_verilog [file join [file dirname [info script]] one_flop.v]
link_design one_flop

# Lay out the block's floorplan and fix flop0 in it
initialize_floorplan -die_area {0 0 89.76 94.5} -core_area {17.76 18.9 72.0 75.6} -site CoreSite
source $platform/make_tracks.tcl
set block [ord::get_db_block]
set flop [$block findInst flop0]
$flop setLocation 30000 40000
$flop setPlacementStatus LOCKED
write_db $::env(RESULTS_DIR)/2_2_floorplan_macro.odb
