# Colser routed block

FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT := $(abspath $(FLOW)/..)
BLOCK := $(ROOT)/build/block
COLSER_LIBERTY ?= $(ROOT)/build/lib
OPENROAD ?= openroad
SHELL := /bin/bash

CELLS := hzinv_1 hzlat_1 hzdff_1
LIBERTY := $(COLSER_LIBERTY)/colser_tt.lib $(COLSER_LIBERTY)/colser_ss.lib
INPUTS := $(foreach cell,$(CELLS),$(ROOT)/lef/$(cell).lef $(ROOT)/build/gds/$(cell).gds) $(LIBERTY)

# Keep every ORFS output under build/block, away from FLOW_HOME
ORFS = $(MAKE) --no-print-directory -C $(BLOCK) -f $(FLOW_HOME)/Makefile \
	FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(FLOW)/config.mk WORK_HOME=$(BLOCK) \
	RESULTS_DIR=$(BLOCK) LOG_DIR=$(BLOCK)/logs OBJECTS_DIR=$(BLOCK)/objects \
	REPORTS_DIR=$(BLOCK)/reports COLSER_LIBERTY=$(COLSER_LIBERTY)

.PHONY: all inputs sweep clean

# Start from an empty folder, because ORFS keeps its KLayout technology file, and the LEF list in it,
# from an earlier run, and a cell added since then is merged into the GDS with no size
all: inputs
	@echo "flow: building colser_block in $(BLOCK)"
	@rm -rf $(BLOCK)
	@mkdir -p $(BLOCK)
	$(ORFS) finish
	BLOCK_ODB=$(BLOCK)/6_final.odb $(OPENROAD) -no_init -no_splash -exit $(FLOW)/check.tcl
	@echo "flow: wrote $(BLOCK)/6_final.odb and $(BLOCK)/6_final.gds"

# Stop before ORFS starts when a view, a cell's Liberty or the flow is missing
inputs:
	@test -n "$(FLOW_HOME)" && test -f "$(FLOW_HOME)/Makefile" \
		|| { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
	@for file in $(INPUTS); do \
		test -f $$file || { echo "flow: $$file is missing; run make all first" >&2; exit 1; }; \
	done
	@for lib in $(LIBERTY); do \
		for cell in $(CELLS); do \
			grep -Eq "cell *\( *\"?$$cell\"? *\)" $$lib \
				|| { echo "flow: $$lib has no $$cell; characterise it first" >&2; exit 1; }; \
		done; \
	done

# Move flop0 over the floorplan and check that the grid reaches every shape and pin
sweep:
	@test -f $(BLOCK)/2_2_floorplan_macro.odb || { echo "flow: run make block first" >&2; exit 1; }
	set -o pipefail; $(ORFS) run RUN_SCRIPT=$(FLOW)/sweep.tcl RUN_LOG_NAME_STEM=sweep | grep --line-buffered -v '^flow:'

clean:
	rm -rf $(BLOCK)
