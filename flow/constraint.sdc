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

# samp_a, samp_b and test_en land on two-flop synchronisers. rst_n is
# released while the enable synchroniser still holds the counter idle, so
# every register but a first stage then loads its own value. A 5 ns bound
# keeps these paths short, and hold is not checked because an arrival just
# after the edge only moves the input by one clock.
set_input_delay 0 -clock tclk $data_inputs
set_max_delay 5.0 -ignore_clock_latency -from $data_inputs
set_false_path -hold -from $data_inputs

# ----------------------------------------------------------------------------
# Outputs to the tester
# ----------------------------------------------------------------------------

set_output_delay -max [expr {0.3 * $clk_period}] -clock tclk $outputs
set_output_delay -min 0                          -clock tclk $outputs
