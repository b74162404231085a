# Colser build

PYTHON3 ?= python3
SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
STAGE := $(PYTHON) -m colser.stage
JOBS ?= $(shell nproc)

# Run every tool that calls python3, the signoff benches among them, in the project's environment
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS := hzinv_1 hzlat_1 hzdff_1
CASES := nand2_case hzinv_cross_case nor2_yfirst_case nand2_kit_case aoi21_case inv4_case buf4_case celem_case \
	tgmux2_case tglatch_case xortg_case inv16_case cinvlatch_case buflatch_case

.PHONY: all install cells cases views block datasheets refresh test unit signoff clean upset2 upset2-extracted skew

all: install cells cases views

install: $(VENV)/installed

# Create the environment and install the package with its dependencies from PyPI
$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m colser.stage venv -- $(PYTHON3) -m venv $(VENV)
	$(STAGE) install -- $(PYTHON) -m pip install --quiet --disable-pip-version-check -e .
	touch $@

cells: install
	$(STAGE) cells -- $(PYTHON) -m colser.generate $(CELLS) --jobs $(JOBS)

cases: install
	$(STAGE) cases -- $(PYTHON) -m colser.generate $(CASES) --cells-dir tests/cases/cells --build build/cases \
		--misses signoff/pending --jobs $(JOBS)

# Extract, characterise and write the models
views: install
	$(STAGE) extract -- $(SIGNOFF) extract signoff/colser.toml $(CELLS)
	$(STAGE) characterise -- $(PYTHON) -m colser.characterise $(CELLS)
	$(STAGE) verilog -- $(PYTHON) -m colser.verilog $(CELLS)

# Compare OpenSTA with ngspice while the copies of a pair are apart
skew: install
	$(PYTHON) -m colser.skew hzdff_1
	$(PYTHON) -m colser.skew hzlat_1

# Place and route the block with the row cells
block:
	$(STAGE) block -- $(MAKE) -C flow

# Datasheets from the Liberty files and the last signoff run
datasheets: install
	$(PYTHON) -m colser.datasheet $(CELLS)

# Copy rebuilt views over the committed ones after a deliberate change
refresh:
	mkdir -p lef lib verilog
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	cp build/verilog/*.v verilog/
	mkdir -p doc/datasheets
	cp build/datasheets/*.md doc/datasheets/

test: all block
	$(STAGE) unit -- $(PYTHON) -m pytest -q
	$(STAGE) skew -- $(MAKE) --no-print-directory skew
	$(STAGE) settled -- $(PYTHON) -m colser.settled benches/hzdff_settled.toml --workers $(JOBS)
	$(STAGE) upset2-near-hzlat -- $(PYTHON) -m colser.upset2 hzlat_1 --near --netlist build/extracted/hzlat_1.spice \
		--gds build/gds/hzlat_1.gds --pending signoff/pending --workers $(JOBS)
	$(STAGE) upset2-near-hzdff -- $(PYTHON) -m colser.upset2 hzdff_1 --near --netlist build/extracted/hzdff_1.spice \
		--gds build/gds/hzdff_1.gds --pending signoff/pending --workers $(JOBS)
	$(STAGE) signoff -- $(SIGNOFF) run signoff/colser.toml
	$(STAGE) datasheets -- $(PYTHON) -m colser.datasheet $(CELLS)
	$(STAGE) signoff-cases -- $(SIGNOFF) run signoff/cases.toml --only drc,lvs,lef,abutment

unit: install
	$(PYTHON) -m pytest -q

# Two-node strike study of each schematic, committed with the hash of the CDL it ran on
upset2: install
	$(PYTHON) -m colser.upset2 hzlat_1 --netlist cells/hzlat_1.cdl --out doc/upset2/hzlat_1_tt.csv
	$(PYTHON) -m colser.upset2 hzdff_1 --netlist cells/hzdff_1.cdl --out doc/upset2/hzdff_1_tt.csv

# Two-node strike study of every combination of each extracted cell, for review. It gives the pending rows
# of the combinations that CI leaves out
upset2-extracted: install
	$(PYTHON) -m colser.upset2 hzlat_1 --netlist build/extracted/hzlat_1.spice --gds build/gds/hzlat_1.gds \
		--pending signoff/pending --workers $(JOBS)
	$(PYTHON) -m colser.upset2 hzdff_1 --netlist build/extracted/hzdff_1.spice --gds build/gds/hzdff_1.gds \
		--pending signoff/pending --workers $(JOBS)

signoff: install
	$(SIGNOFF) run signoff/colser.toml
	$(SIGNOFF) run signoff/cases.toml --only drc,lvs,lef,abutment

clean:
	rm -rf build
