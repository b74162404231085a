# Colser build

PYTHON ?= python3
SIGNOFF ?= signoff
STAGE := $(PYTHON) -m colser.stage
CELLS := hzinv_1

.PHONY: all install cells refresh test unit signoff clean

all: install cells

install:
	$(STAGE) install -- $(PYTHON) -m pip install --quiet --disable-pip-version-check -e .

cells:
	$(STAGE) cells -- $(PYTHON) -m colser.generate $(CELLS)

# Copy rebuilt views over the committed ones after a deliberate change
refresh: cells
	mkdir -p lef
	cp build/lef/*.lef lef/

test: all
	$(STAGE) unit -- $(PYTHON) -m pytest -q
	$(STAGE) signoff -- $(SIGNOFF) run signoff/colser.toml

unit:
	$(PYTHON) -m pytest -q

signoff:
	$(SIGNOFF) run signoff/colser.toml

clean:
	rm -rf build
