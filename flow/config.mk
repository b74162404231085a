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
export ADDITIONAL_LEFS = $(COLSER_ROOT)/lef/hzinv_1.lef $(COLSER_ROOT)/lef/hzlat_1.lef
export ADDITIONAL_GDS = $(COLSER_ROOT)/build/gds/hzinv_1.gds $(COLSER_ROOT)/build/gds/hzlat_1.gds
export ADDITIONAL_LIBS = $(COLSER_LIBERTY)/colser_tt.lib
export ADDITIONAL_TYP_LIBS = $(COLSER_LIBERTY)/colser_tt.lib
export ADDITIONAL_SLOW_LIBS = $(COLSER_LIBERTY)/colser_ss.lib

# Time every stage at the typical and the slow corner
export CORNERS = typ slow

# Keep the library's cells out of mapping and sizing
# The platform adds its own list after this one.
export DONT_USE_CELLS = hzinv_1 hzlat_1

# Size the floorplan
# Keep the core at least 54 um on each side. The platform's PDN puts a VDD and VSS pair of
# TopMetal straps 13.6 um in and 37.8 um apart, and stops with PDN-0185 on a smaller core.
export DIE_AREA = 0 0 89.76 94.5
export CORE_AREA = 17.76 18.9 72.0 75.6
export PLACE_DENSITY = 0.60
