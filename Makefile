# isadel build
PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CELLS := vcdl16 vcdl15
BLOCKS := pfd dll_ctrl

.PHONY: all setup lut size size-cold netlists layout check-ring check-implant signoff predict test clean

all: setup lut size netlists layout check-ring check-implant signoff predict

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# Tables of both devices at every corner and temperature, with the Pelgrom sweep
lut: setup
	$(BIN)/python -m isadel.cli lut --kit sky130A --dev nfet_01v8_lvt pfet_01v8_lvt --vdd 1.2 --out build/lut

# Size both lines into build/size from the committed calibration; signoff's rebuilt check compares the
# result with the committed sizes. size-cold searches the input drive and calibration from scratch.
size: size-16 size-15

size-%: setup
	$(BIN)/python -m isadel.cli size vcdl --cells $* --dummies 2 --fref 100e6 --start reports/size_vcdl$*.json \
		--params-out build/size --netlist-out build/size --report-out build/size --work build/size/runs

size-cold: size-cold-16 size-cold-15

size-cold-%: setup
	$(BIN)/python -m isadel.cli size vcdl --cells $* --dummies 2 --fref 100e6

# Run the package from the tree with -m, so that a patched copy of the project runs its own code
netlists: setup
	$(BIN)/python -m isadel.cli netlist $(CELLS) $(BLOCKS) --out build/netlists

layout: setup
	$(BIN)/python -m isadel.cli layout $(CELLS) $(BLOCKS) --out build/gds

check-ring: layout
	$(foreach cell,$(CELLS),$(BIN)/python -m isadel.checks.guardring build/gds/$(cell).gds --top $(cell) &&) true

# Implant enclosure of every cell (nsd.5a and psd.5a), which signoff's DRC here does not check
check-implant: layout
	$(foreach cell,$(CELLS) $(BLOCKS),$(BIN)/python -m isadel.checks.implant build/gds/$(cell).gds --top $(cell) &&) true

signoff: netlists layout
	$(BIN)/python -m isadel.cli signoff dllcore

# Schematic probe and prediction check; the check reads the extracted figures that signoff left
predict: setup
	$(BIN)/python tools/vcdl_probe.py
	$(BIN)/python -m isadel.cli predict

test: setup build/lut/index.json
	$(BIN)/pytest -q

# Tables for the tests, built once if missing; make lut builds them again
build/lut/index.json: | setup
	$(MAKE) lut

clean:
	rm -rf build
