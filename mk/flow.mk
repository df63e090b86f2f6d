# ============================================================================
# flow.mk    rx_logic through the stock OpenROAD flow
# ============================================================================

.PHONY: flow

# The script copies flow/ and rtl/ into build/flow and runs ORFS there, on
# one thread a core unless FLOW_CORES names another count.
flow:
	$(if $(FLOW_CORES),NUM_CORES=$(FLOW_CORES)) $(PYTHON) -m godar.flow
