source /opt/signoff/sdc.tcl

# clocks
create_clock -name clk_ref -period 1000 [get_ports clk_ref]
create_clock -name osc_clk -period 200 [get_ports osc_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# the oscillator runs free of the bench clock
# control signals cross through two-flop synchronisers, and the count is read only once the echo shows the osc_clk side has stopped
set_clock_groups -asynchronous -group clk_ref -group osc_clk

# derates
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ports
set inputs  [get_ports {rst_n mode core_ok}]
set outputs [all_outputs]
set outside [at_mean_arrival clk_ref]

set_input_delay {*}$outside -max 200 $inputs
set_input_delay {*}$outside -min 0 $inputs
set_output_delay {*}$outside -max 200 $outputs
set_output_delay {*}$outside -min 0 $outputs

# rst_n, mode and core_ok change with no relation to clk_ref and reach the registers through synchronisers, so their hold and removal checks are dropped and the setup bound is kept
set_false_path -hold -from $inputs
