# ==============================================================================
# Makefile                      Esspel build, lock run and tests
# ==============================================================================
PYTHON  ?= python3
PYTHON_EXE ?= $(PYTHON)
SIGNOFF ?= signoff
CONFIG  := signoff/esspel.toml
DRAWN   := signoff/cml_div4.toml
CORNER  ?= tt
# With 12 jobs, signoff filled them with the vco and spur benches' runs
# first, and the loop and model benches, whose serial runs end the sign-off
# run, started 10 to 12 minutes late (doc/bench_times.rst, section 23). Three jobs
# a core start them at once; the spur chain runs at a lower priority.
JOBS    ?= $(shell echo $$(( $$(nproc) * 3 )))

CORNERS := tt ss_hot ff_cold
STOP    ?= 0.8e-6

.PHONY: all model layout merged layout-plot lock lock-corners vco banks settling spur test pytest signoff pending plots results clean

all: model

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------
model: build/model/vco_phase.osdi build/model/vco_carrier.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Drawn divider
# ------------------------------------------------------------------------------
# Magic writes the GDS and the generated device cells into build/layout,
# which starts empty so that no earlier cell is read back.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/cml_div4.tcl > magic.log 2>&1
	test -s build/layout/cml_div4.gds

# The decks take Magic's extraction with each device's fingers and halves
# as one instance (56 instances where Magic writes 143), which the
# simulator runs faster with the same figures
MERGED = build/merged/cml_div4.spice

merged: layout
	$(SIGNOFF) extract $(DRAWN) cml_div4
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/cml_div4.spice $(MERGED)

layout-plot: layout
	$(PYTHON_EXE) layout/render.py build/layout/cml_div4.gds doc/figures/cml_div4_layout.png

# ------------------------------------------------------------------------------
# Transistor runs
# ------------------------------------------------------------------------------
# The whole transistor deck settled from the warm start, outside CI.
# signoff sim prints a bench's output only when it ends, so the run folder's
# logs are followed on the terminal while it runs.
LOCK_DIR = build/signoff/esspel.sim.lock_whole/spec/lock_whole
define lock_run
for corner in $(subst $(COMMA), ,$(1)); do rm -f $(LOCK_DIR)/$$corner/command.log; done; \
LOCK_STOP=$(STOP) $(SIGNOFF) sim -j $(words $(subst $(COMMA), ,$(1))) $(CONFIG) lock_whole --corner $(1) & pid=$$!; \
tail -n +1 -F --pid=$$pid $(foreach corner,$(subst $(COMMA), ,$(1)),$(LOCK_DIR)/$(corner)/command.log) 2>/dev/null; \
wait $$pid
endef
EMPTY :=
SPACE := $(EMPTY) $(EMPTY)
COMMA := ,

lock: model merged
	@$(call lock_run,$(CORNER))

# One core a corner, all corners at once
lock-corners: model merged
	@$(call lock_run,$(subst $(SPACE),$(COMMA),$(CORNERS)))

vco: merged
	$(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER)

# The two banks are written by their generators (tests/test_generated.py
# checks that the committed netlists match)
banks:
	$(PYTHON) -m esspel.generate_bank_coarse > circuits/bank_coarse.spice
	$(PYTHON) -m esspel.generate_bank_fine > circuits/bank_fine.spice

# The loop model's bank settling, fitted to the bank_step twins at every
# corner (tests/test_bank_settling.py checks the committed table's form, and
# the settling_table row its agreement with the banks)
SETTLING_DIR = build/signoff/esspel.sim.bank_step/spec/bank_step
# signoff sim fails while the table is stale, so its verdict is not waited
# on; it empties the run folders first, and the fit refuses a missing twin.
settling: merged
	-$(SIGNOFF) sim -j 3 $(CONFIG) bank_step --corner $(subst $(SPACE),$(COMMA),$(CORNERS))
	$(PYTHON) -m esspel.bank_settling --run "signoff sim bank_step on $$(git describe --always --dirty)" \
		$(addprefix $(SETTLING_DIR)/,$(CORNERS)) > build/bank_settling.json
	mv build/bank_settling.json model/bank_settling.json

# The reference spur on transistors, at 50 % and at 45 and 55 % duty
spur: model merged
	$(SIGNOFF) sim $(CONFIG) spur_duty --corner $(CORNER)

bench-%: merged
	$(SIGNOFF) sim $(CONFIG) $* --corner $(CORNER)

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
# Sign-off runs even when pytest fails, and either failure fails the target.
test: model merged
	status=0; \
	$(PYTHON) -m pytest -q tests || status=1; \
	$(SIGNOFF) run -j $(JOBS) $(DRAWN) || status=1; \
	$(SIGNOFF) run -j $(JOBS) $(CONFIG) || status=1; \
	exit $$status

pytest: model
	$(PYTHON) -m pytest -q tests

signoff: model merged
	$(SIGNOFF) run -j $(JOBS) $(DRAWN)
	$(SIGNOFF) run -j $(JOBS) $(CONFIG)

pending:
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Plots for the datasheet (generated PNGs are committed)
# ------------------------------------------------------------------------------
# BANDS and LOOP name the run folders, BANDS_LABEL and LOOP_LABEL the run,
# bench, corner and view of each, since the two come from different views. The
# lock transient comes from the settling run, or from lock_whole's main/.
BANDS ?= build/signoff/esspel/spec/vco/tt/vco_bands.txt
LOOP  ?= build/signoff/esspel/spec/loop/tt/settling
BANDS_LABEL ?= signoff run, vco bench, tt, schematic
LOOP_LABEL  ?= signoff run, loop settling, tt, schem., behav. VCO

plots:
	$(PYTHON) -m esspel.plots --bands $(BANDS) --label "$(BANDS_LABEL)" --out doc/figures
	$(PYTHON) -m esspel.plots --loop $(LOOP) --label "$(LOOP_LABEL)" --out doc/figures

# The datasheet's results table, from the last signoff run of both
# configurations (doc/results.rst is generated and committed)
RUN ?= sign-off run of $(shell git describe --always --dirty)

results:
	$(PYTHON) -m esspel.datasheet --run "$(RUN)" $(DRAWN):build/signoff/cml_div4 \
		$(CONFIG):build/signoff/esspel > build/results.rst
	mv build/results.rst doc/results.rst

clean:
	rm -rf build

# ------------------------------------------------------------------------------
# Logic and crossing runs
# ------------------------------------------------------------------------------
include rtl/logic.mk
include flow/flow.mk
include crossings/crossings.mk
