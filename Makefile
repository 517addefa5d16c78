# ==============================================================================
# Makefile                      Esspel build, lock run and tests
# ==============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/esspel.toml
CORNER  ?= tt

.PHONY: all model lock vco test pytest signoff pending plots clean

all: model

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
model: build/model/vco_phase.osdi

build/model/vco_phase.osdi: model/vco_phase.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
lock: model
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

vco:
	$(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER)

bench-%:
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: pytest signoff

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: model
	$(SIGNOFF) run $(CONFIG)

pending:
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Plots for the datasheet (generated PNGs are committed)
# ------------------------------------------------------------------------------
# BANDS and LOOP name the run folders, LABEL the bench, corner and view
BANDS ?= build/signoff/esspel/spec/vco/tt/vco_bands.txt
LOOP  ?= build/signoff/esspel/spec/loop/tt/main
LABEL ?= signoff run, tt, schematic

plots:
	$(PYTHON) -m esspel.plots --bands $(BANDS) --loop $(LOOP) --label "$(LABEL)" --out doc/figures

clean:
	rm -rf build
