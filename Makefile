# ============================================================================
# Makefile    GODAR receiver build, tests and sign-off
# ============================================================================

PYTHON   ?= python3
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CORNER   ?= tt_27C_1v80

LEAVES   := $(basename $(notdir $(wildcard xschem/rx_*.sch)))
NETLISTS := $(patsubst %,build/netlist/%.spice,$(LEAVES))

.PHONY: all setup netlist channel rtl test lane signoff check clean

all: netlist rtl

# ----------------------------------------------------------------------------
# Packages (root on a fresh machine)
# ----------------------------------------------------------------------------

setup:
	DEBIAN_FRONTEND=noninteractive apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make patch >/dev/null
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	mkdir -p $(HOME)/.xschem

# ----------------------------------------------------------------------------
# Leaf netlists from xschem
# ----------------------------------------------------------------------------

netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subckt line"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# Channel subcircuit, generated from the Python ladder
# ----------------------------------------------------------------------------

channel:
	$(PYTHON) -m godar.channel --spice spice/channel.sp --plot doc/channel_loss.png

# ----------------------------------------------------------------------------
# Receive-path RTL, compiled for Icarus
# ----------------------------------------------------------------------------

RTL := $(wildcard rtl/*.sv)

rtl: build/rtl/rx_rxpath_tb.vvp

build/rtl/rx_rxpath_tb.vvp: $(RTL) tests/rtl/rx_rxpath_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $(RTL) tests/rtl/rx_rxpath_tb.sv

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests

lane: all
	signoff sim signoff/godar.toml lane --corner $(CORNER)

signoff: all
	signoff run signoff/godar.toml

check: test
	@echo "Pending (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/godar.toml

clean:
	rm -rf build
