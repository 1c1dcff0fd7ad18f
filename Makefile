# guidearray build

PYTHON ?= python3.11
VENV ?= .venv
BIN = $(VENV)/bin
FIT = build/mismatch/nfet_01v8_runs40_seed7.json
SIZING = build/sizing/dac6.json
PATTERNS = simple centroid circ2 hex
PLACEMENTS = $(PATTERNS:%=build/placement/%.json)
DRIVES = build/benches/static_drives.spice
EDGED = build/benches/edged_drives.spice

.PHONY: all mismatch sizing placements study layout benches test signoff accept-sizing accept-layout accept-benches clean

all: layout placements benches

# virtual environment with the package and its test tools
$(BIN)/guidearray: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

# mismatch fit of the segment device
# The rule reruns after a new environment, when the fit exists, so it passes --force.
$(FIT): $(BIN)/guidearray
	$(BIN)/guidearray mismatch --device nfet_01v8 --runs 40 --seed 7 --force

# segment size, with its report, segment netlists and unit bench levels in build/sizing
# signoff compares the report and netlists with the committed copies
$(SIZING): $(FIT)
	$(BIN)/guidearray size --bits 6 --iunit 10u --inl-yield 0.99 --vout-max 1.0 --pattern hex --fit $(FIT)

mismatch: $(FIT)

sizing: $(SIZING)

# every pattern is placed on every build, because the proofs and the gradient faults read them all
build/placement/%.json: $(SIZING) guidearray/patterns.py
	$(BIN)/guidearray place --units 63 --pattern $* --dummies 1

placements: $(PLACEMENTS)

# proofs and the gradient check of the rotation patterns
study: $(PLACEMENTS)
	$(BIN)/guidearray prove
	for pattern in $(PATTERNS); do $(BIN)/guidearray prove --placement build/placement/$$pattern.json || exit 1; done
	for pattern in circ2 hex; do $(BIN)/guidearray gradient --placement build/placement/$$pattern.json --coeffs spec/gradient_stress.json --check || exit 1; done

# the cells drawn are those of [library] in signoff/dac6.toml
layout: $(SIZING) $(PLACEMENTS)
	$(BIN)/guidearray layout

# behavioural drives of the static, gradient and kick benches, in the order of the hex placement's sequence
$(DRIVES): build/placement/hex.json guidearray/drives.py
	$(BIN)/guidearray drives --placement build/placement/hex.json --out $@

$(EDGED): build/placement/hex.json guidearray/drives.py
	$(BIN)/guidearray drives --placement build/placement/hex.json --edge-ps 100 --out $@

benches: $(DRIVES) $(EDGED)

# take a new sizing into the committed report and segment netlists
accept-sizing: $(SIZING)
	cp build/sizing/sizing.md doc/sizing.md
	cp build/sizing/cs_seg.spice build/sizing/cs_dummy.spice cells/

# take new array, switch row and core netlists and the array and core reports into the committed copies
accept-layout: layout
	cp build/gds/cs_array_hex.spice build/gds/cs_array_circ2.spice build/gds/sw_row.spice build/gds/dac6_core.spice cells/
	cp build/gds/cs_array_hex.md build/gds/cs_array_circ2.md build/gds/dac6_core.md doc/

# take new drives into the committed copy
accept-benches: $(DRIVES) $(EDGED)
	cp $(DRIVES) benches/static_drives.spice
	cp $(EDGED) benches/edged_drives.spice

test: $(BIN)/guidearray
	$(BIN)/python -m pytest -v tests

signoff: layout study benches
	PATH="$(abspath $(BIN)):$$PATH" signoff run signoff/dac6.toml

clean:
	rm -rf build
