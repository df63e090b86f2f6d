# ============================================================================
# layout.mk    Magic layouts of the drawn cells
# ============================================================================

MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/rx_*.tcl)))
LAYOUT_GDS   := $(patsubst %,build/layout/%.gds,$(LAYOUT_CELLS))
LAYOUT_PNG   := $(patsubst %,doc/%_layout.png,$(LAYOUT_CELLS))
LAYOUT_SPICE := build/layout/rx_term.spice build/layout/rx_ctle.spice
PYTHON_EXE   ?= python3

.PHONY: layout layout-plots

all: layout

layout: $(LAYOUT_GDS) $(LAYOUT_SPICE)

# Each script draws its cell and writes build/layout/CELL.mag and CELL.gds.
# The old netlist is removed first, because Magic ends well even where the
# script stopped on an error before writing it.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	@rm -f build/layout/$*.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null \
	    || { tail -n 30 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$< wrote no $@"; tail -n 30 build/layout/$*.log; exit 1; }

# Netlists that sign-off simulates in place of its own extraction
build/layout/%.spice: build/layout/%.gds
	@test -s $@ || { echo "layout/$*.tcl wrote no $@"; tail -n 30 build/layout/$*.log; exit 1; }

# Pictures of the drawn cells for the datasheet, committed with their script.
layout-plots: $(LAYOUT_PNG)

doc/%_layout.png: build/layout/%.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py $< $* $@
