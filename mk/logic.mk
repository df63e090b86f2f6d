# ============================================================================
# logic.mk    Closed-loop and reset testbenches of rx_logic
# ============================================================================

LOGIC_RTL       := $(wildcard rtl/*.sv)
CLOSEDLOOP_TB   := tests/rtl/rx_logic_closedloop_tb.sv
RESET_TB        := tests/rtl/rx_logic_reset_tb.sv
CLOSEDLOOP_DIR  := build/logic/closedloop
CLOSEDLOOP_BIN  := $(CLOSEDLOOP_DIR)/rx_logic_closedloop
RESET_IMAGE     := build/logic/rx_logic_reset_tb.vvp

# -O2 for every compile step, never -march=native
VERILATOR_OPT   := OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2

.PHONY: logic

rtl: logic

logic: $(CLOSEDLOOP_BIN) $(RESET_IMAGE)

# An incremental rebuild failed on a stale precompiled header, so the
# folder is built afresh each time.
$(CLOSEDLOOP_BIN): $(LOGIC_RTL) $(CLOSEDLOOP_TB)
	@rm -rf $(CLOSEDLOOP_DIR)
	@mkdir -p $(CLOSEDLOOP_DIR)
	verilator --binary --timing -j 1 --top-module rx_logic_closedloop_tb \
	    -Mdir $(CLOSEDLOOP_DIR) -o rx_logic_closedloop -CFLAGS -O2 -MAKEFLAGS "$(VERILATOR_OPT)" \
	    $(LOGIC_RTL) $(CLOSEDLOOP_TB) > $(CLOSEDLOOP_DIR)/build.log 2>&1 \
	    || { cat $(CLOSEDLOOP_DIR)/build.log; exit 1; }

$(RESET_IMAGE): $(LOGIC_RTL) $(RESET_TB)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $(LOGIC_RTL) $(RESET_TB)
