# guidearray build

PYTHON ?= python3.11
VENV ?= .venv
BIN = $(VENV)/bin
CELLS = sw_cell unit_slice
FIT = build/mismatch/nfet_01v8.json
SIZING = build/sizing/dac6.json

.PHONY: all mismatch sizing layout test signoff accept-sizing clean

all: layout

# virtual environment with the package and its test tools
$(BIN)/guidearray: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# mismatch fit of the segment device
$(FIT): $(BIN)/guidearray
	$(BIN)/guidearray mismatch --device nfet_01v8 --runs 40 --seed 7

# segment size; the report and netlists are compared with the committed copies by signoff
$(SIZING): $(FIT)
	$(BIN)/guidearray size --bits 6 --iunit 10u --inl-yield 0.99 --vout-max 1.0 --pattern hex --report build/sizing/sizing.md

mismatch: $(FIT)

sizing: $(SIZING)

layout: $(SIZING)
	$(BIN)/guidearray layout $(CELLS)

# take a new sizing into the committed report and segment netlists
accept-sizing: $(SIZING)
	cp build/sizing/sizing.md doc/sizing.md
	cp build/sizing/cs_seg.spice build/sizing/cs_dummy.spice cells/

test: $(BIN)/guidearray
	$(BIN)/python -m pytest -v tests

signoff: layout
	signoff run signoff/dac6.toml

clean:
	rm -rf build
