# Colser build

PYTHON ?= python3
SIGNOFF ?= signoff
STAGE := $(PYTHON) -m colser.stage
CELLS := hzinv_1
CASES := nand2_case

.PHONY: all install cells cases refresh test unit signoff clean

all: install cells cases

install:
	$(STAGE) install -- $(PYTHON) -m pip install --quiet --disable-pip-version-check -e .

cells:
	$(STAGE) cells -- $(PYTHON) -m colser.generate $(CELLS)

cases:
	$(STAGE) cases -- $(PYTHON) -m colser.generate $(CASES) --cells-dir tests/cases/cells --build build/cases

# Copy rebuilt views over the committed ones after a deliberate change
refresh: cells
	mkdir -p lef
	cp build/lef/*.lef lef/

test: all
	$(STAGE) unit -- $(PYTHON) -m pytest -q
	$(STAGE) signoff -- $(SIGNOFF) run signoff/colser.toml
	$(STAGE) signoff-cases -- $(SIGNOFF) run signoff/cases.toml --only drc,lvs,lef,abutment

unit:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/colser.toml
	$(SIGNOFF) run signoff/cases.toml --only drc,lvs,lef,abutment

clean:
	rm -rf build
