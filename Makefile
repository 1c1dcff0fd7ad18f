# guidearray build

PYTHON ?= python3.11
VENV ?= .venv
BIN = $(VENV)/bin
CELLS = sw_cell unit_slice
GDS = $(CELLS:%=build/gds/%.gds)

.PHONY: all layout test signoff clean

all: layout

# virtual environment with the package and its test tools
$(BIN)/guidearray: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

layout: $(BIN)/guidearray
	$(BIN)/guidearray layout $(CELLS)

test: $(BIN)/guidearray
	$(BIN)/python -m pytest -v tests

signoff: layout
	signoff run signoff/dac6.toml

clean:
	rm -rf build
