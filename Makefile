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
plots:
	$(PYTHON) -m esspel.plots build/signoff doc/figures

clean:
	rm -rf build
