PYTHON ?= python3

.PHONY: all cells layers signoff test clean

all: signoff

cells:
	$(PYTHON) -m walp.cells

layers:
	$(PYTHON) -m walp.layermap

signoff: cells
	signoff run signoff/walp.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build spec
