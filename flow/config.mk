# Colser block configuration

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
COLSER_ROOT := $(abspath $(FLOW_DIR)/..)
COLSER_LIBERTY ?= $(COLSER_ROOT)/build/lib

export DESIGN_NAME = colser_block
export DESIGN_NICKNAME = colser_block
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/colser_block.v
export SDC_FILE = $(FLOW_DIR)/colser_block.sdc

# Add the library's views
COLSER_CELLS = hzinv_1 hzlat_1 hzdff_1
export ADDITIONAL_LEFS = $(foreach cell,$(COLSER_CELLS),$(COLSER_ROOT)/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(COLSER_CELLS),$(COLSER_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(COLSER_LIBERTY)/colser_tt.lib
export ADDITIONAL_TYP_LIBS = $(COLSER_LIBERTY)/colser_tt.lib
export ADDITIONAL_SLOW_LIBS = $(COLSER_LIBERTY)/colser_ss.lib

# Time every stage at the typical and the slow corner
export CORNERS = typ slow

# Keep the library's cells out of mapping and sizing
# The platform adds its own list after this one.
export DONT_USE_CELLS = $(COLSER_CELLS)

# Size the floorplan
# Keep the core at least 54 um tall. The grid puts a VDD and VSS pair of TopMetal2 straps
# 13.6 um up and 37.8 um apart, and stops with PDN-0185 on a smaller core.
export DIE_AREA = 0 0 89.76 94.5
export CORE_AREA = 17.76 18.9 72.0 75.6
export PLACE_DENSITY = 0.60

# Place the HZ flip-flops with the macro placer
# hzdff_1 is 4.62 um tall, so its rails miss the row followpins. The rows are cut 1.44 um
# beside it and 1.68 um above and below it, which keeps every row's well 0.62 um (NW.b) from
# its own and the Metal5 pads of the followpin vias 0.21 um (M5.b) from those on its rails.
export MACRO_PLACE_HALO = 1.44 1.68
export TAPCELL_TCL = $(FLOW_DIR)/tapcell.tcl
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/release.tcl

# Space the TopMetal1 straps
# A VDD and a VSS strap cross the core every 20.16 um. Pitch plus width stays below the
# 25.44 um of hzdff_1, so a whole strap of each net crosses its rails wherever it lies.
export PDN_TCL = $(FLOW_DIR)/pdn.tcl
export COLSER_STRAP_PITCH = 20.16
export COLSER_STRAP_WIDTH = 2.2
