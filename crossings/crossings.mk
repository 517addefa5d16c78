# ==============================================================================
# crossings.mk                  Block benches at the range crossings
# ==============================================================================
CROSSINGS_CONFIG  := crossings/crossings.toml
CROSSINGS         := ss_cold ff_hot_low ss_low_rc ff_high_rc
CROSSING_BENCHES  := bias pulser detector pfd dead_zone fll_cp loop_filter \
                     cml_div4 divider window_comp cml_buffer ref_buffer vco \
                     tank_start
CROSSING_LOGS     := $(foreach corner,$(CROSSINGS),\
                       $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).$(corner).log))

.PHONY: crossings

# One bench at one crossing a run, each in its own folder. A run that fails
# leaves its log as .failed and fails the target, so use make -k to see them all.
crossings: $(CROSSING_LOGS)

build/crossings/%.log:
	@mkdir -p $(@D)
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) $(firstword $(subst ., ,$*)) \
	    --corner $(lastword $(subst ., ,$*)) --out build/crossings/$* \
	    > $(@:.log=.failed) 2>&1
	mv $(@:.log=.failed) $@
