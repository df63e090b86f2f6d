# ============================================================================
# rx_logic.sdc    Clocks, port budgets and derates of rx_logic
# ============================================================================

source /opt/signoff/sdc.tcl

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------

# rx_clkdiv retimes both outputs on the same clkn edge, and clk125 toggles on
# the clk250 rise that it shares, so every clk125 rise comes with a clk250
# rise. Both clocks are therefore timed as one synchronous pair from time
# zero: the gearbox's held pair is a 4 ns path from the clk250 edge between
# two clk125 edges, and needs no exception.
create_clock -name clk250 -period 4.0 -waveform {0 2.0} [get_ports clk250]
create_clock -name clk125 -period 8.0 -waveform {0 4.0} [get_ports clk125]

# The two divider outputs are separate flops with unequal loads, so their
# edges are allowed to differ by 100 ps on top of each clock's own margin.
set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
set_clock_uncertainty -setup 0.3  -from [get_clocks clk250] -to [get_clocks clk125]
set_clock_uncertainty -hold  0.15 -from [get_clocks clk250] -to [get_clocks clk125]
set_clock_uncertainty -setup 0.3  -from [get_clocks clk125] -to [get_clocks clk250]
set_clock_uncertainty -hold  0.15 -from [get_clocks clk125] -to [get_clocks clk250]

if {$tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set clock_ports   [get_ports {clk250 clk125}]
set data_inputs   [get_ports {th[*] err[*]}]
set reg_inputs    [get_ports {reg_address[*] reg_write_data[*] reg_write}]
set reset_input   [get_ports rst_n]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $clock_ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs $reg_inputs $reset_input]
set_load 0.01 [all_outputs]

# ----------------------------------------------------------------------------
# Slicer words
# ----------------------------------------------------------------------------

# The demux and retime flops that drive th and err hang on the clk250 net at
# the divider, ahead of this block's tree, so their budget counts from the
# clock at the port and the tree's insertion delay is a hold path to repair.
set_input_delay -clock clk250 -max 1.0 $data_inputs
set_input_delay -clock clk250 -min 0.05 $data_inputs

# ----------------------------------------------------------------------------
# Register port and outputs, against the mean arrival of clk125
# ----------------------------------------------------------------------------

set outside [at_mean_arrival clk125]
set_input_delay  {*}$outside -max 3.0 $reg_inputs
set_input_delay  {*}$outside -min 0.2 $reg_inputs
set_output_delay {*}$outside -max 3.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ----------------------------------------------------------------------------
# Reset
# ----------------------------------------------------------------------------

# rst_n is asynchronous and released through two flops in each domain, so it
# keeps a bound of one clk250 period and no hold check.
set_max_delay 4.0 -ignore_clock_latency -from $reset_input
set_false_path -hold -from $reset_input
