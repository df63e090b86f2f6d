# ============================================================================
# post_cts.tcl    Timing repair on the built clock tree
# ============================================================================

# SDC_FILE is unset in this stage, so the SDC comes in under its own name.
set ::clock_tree_built 1
source $::env(RX_LOGIC_SDC)
estimate_parasitics -placement

# The setup margin applies to this repair only
set ::env(SETUP_SLACK_MARGIN) $::env(CTS_SETUP_MARGIN)
repair_timing_helper

set_placement_padding -global \
    -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
    -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
