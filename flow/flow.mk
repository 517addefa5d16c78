# ==============================================================================
# flow.mk                       Control logic through the stock flow
# ==============================================================================
.PHONY: flow

# ------------------------------------------------------------------------------
# Routed logic, derated timing and its figures (all under build/flow)
# ------------------------------------------------------------------------------
flow:
	flow/run.sh
	$(PYTHON) -m esspel.flow_report build/flow
