# ----------------------------------------------------------------------------
# constraint.sdc   TCLK and port timing of the duty counter
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 16/2049 of the 450 kHz switching period
set clk_period 17.352

create_clock -name tclk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks tclk]
set_clock_uncertainty -hold  0.05 [get_clocks tclk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set data_inputs [get_ports {rst_n test_en samp_a samp_b}]
set outputs     [get_ports {sdo sdo_valid}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.010 $outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------

# samp_a, samp_b and test_en land on two-flop synchronisers, and rst_n is
# released while the enable synchroniser still holds the counter idle, so no
# register then loads a value other than its own. A 5 ns bound keeps each
# input short of the first stage, and the hold check on them is dropped
# because no arrival after the edge is wrong.
set_input_delay 0 -clock tclk $data_inputs
set_max_delay 5.0 -ignore_clock_latency -from $data_inputs
set_false_path -hold -from $data_inputs

# ----------------------------------------------------------------------------
# Outputs to the tester
# ----------------------------------------------------------------------------

set_output_delay -max [expr {0.3 * $clk_period}] -clock tclk $outputs
set_output_delay -min 0                          -clock tclk $outputs
