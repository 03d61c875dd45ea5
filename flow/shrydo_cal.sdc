# ----------------------------------------------------------------------
# shrydo_cal.sdc   constraints of the calibration logic
# ----------------------------------------------------------------------

source /opt/signoff/sdc.tcl

current_design shrydo_cal

# Recovery and removal are checked only while this variable is set, so
# it is set here rather than left to the tool's default
set ::sta_recovery_removal_checks_enabled 1

# Clocks
# The VCO runs at 16.1 MHz at most, so clk is timed at 25 MHz
create_clock -name clk    -period 40  [get_ports clk]
create_clock -name refclk -period 400 [get_ports refclk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold  0.10 [all_clocks]

# refclk reaches clk only through the ref_meta and ref_sync synchroniser
set_clock_groups -asynchronous -group {clk} -group {refclk}

# Ports
set outputs [get_ports {trim[*] soft_start ready}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max 10.0 $outputs
set_output_delay {*}$outside -min  0.0 $outputs

# rst is asserted asynchronously and released through reset_pipe and
# ref_reset_pipe, whose outputs are timed to the other flops' reset and
# set pins for recovery and removal
set_input_delay 0 -clock clk [get_ports rst]
set_false_path -from [get_ports rst]

# Derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late  1.05 -cell_delay -net_delay
