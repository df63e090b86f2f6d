# ============================================================================
# flow.mk    rx_logic through the stock OpenROAD flow
# ============================================================================

FLOW_CORES ?= $(shell nproc)

.PHONY: flow

# The script copies flow/ and rtl/ into build/flow and runs ORFS there.
flow:
	NUM_CORES=$(FLOW_CORES) $(PYTHON) -m godar.flow
