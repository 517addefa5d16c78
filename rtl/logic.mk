# ==============================================================================
# logic.mk                      Control logic rules
# ==============================================================================
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: logic-synth logic-reset logic-bench

# ------------------------------------------------------------------------------
# Synthesis check and reset test
# ------------------------------------------------------------------------------
logic-synth:
	yosys -q -p "read_slang $(LOGIC_RTL); synth -top esspel_logic; stat"

logic-reset: build/logic/reset_test.vvp
	cd build/logic && vvp -n reset_test.vvp

build/logic/reset_test.vvp: $(LOGIC_RTL) tests/logic/reset_test.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -s reset_test -o $@ $^

# ------------------------------------------------------------------------------
# Self-checking bench around the loop model
# ------------------------------------------------------------------------------
logic-bench:
	$(SIGNOFF) sim $(CONFIG) logic --corner tt
