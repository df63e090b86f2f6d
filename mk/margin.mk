# ============================================================================
# margin.mk    Sampling phase scan of the transistor lane
# ============================================================================

MARGIN_DIR     := build/margin
MARGIN_CORNERS := ss_100C_1v71 tt_27C_1v80

.PHONY: margin

# Each corner trains once and then runs two lanes at a time, so the two
# corners keep four ngspice processes busy. signoff sim exits non-zero when a
# row is missed, and the scan is wanted then too, so its status is ignored
# and the record says what failed.
margin: netlist layout
	@mkdir -p $(MARGIN_DIR) runs
	@for corner in $(MARGIN_CORNERS); do \
	    rm -rf $(MARGIN_DIR)/$$corner; \
	    signoff sim signoff/godar.toml margin_scan --corner $$corner \
	        --out $(MARGIN_DIR)/$$corner > $(MARGIN_DIR)/$$corner.log 2>&1 & \
	done; wait
	-$(PYTHON) -m godar.margin record $(MARGIN_DIR) runs/margin.txt doc/margin_scan.png
	@cat runs/margin.txt
