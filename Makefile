# isadel build
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := vcdl16 vcdl15

.PHONY: all setup lut netlists layout check-ring signoff test clean

all: setup lut netlists layout check-ring signoff

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# Tables of both devices at every corner and temperature, with the Pelgrom sweep
lut: setup
	$(BIN)/python -m isadel.cli lut --kit sky130A --dev nfet_01v8_lvt pfet_01v8_lvt --vdd 1.2 --out build/lut

# Run the package from the tree with -m, so that a patched copy of the project runs its own code
netlists: setup
	$(BIN)/python -m isadel.cli netlist $(CELLS) --out build/netlists

layout: setup
	$(BIN)/python -m isadel.cli layout $(CELLS) --out build/gds

check-ring: layout
	$(foreach cell,$(CELLS),$(BIN)/python -m isadel.checks.guardring build/gds/$(cell).gds --top $(cell) &&) true

signoff: netlists layout
	$(BIN)/python -m isadel.cli signoff dllcore

test: setup
	$(BIN)/pytest -q

clean:
	rm -rf build
