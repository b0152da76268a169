# ----------------------------------------------------------------------------
# timing.tcl   worst slacks of the routed counter at one corner
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/sky130hd

# ----------------------------------------------------------------------------
# Design and parasitics
# ----------------------------------------------------------------------------

read_lef $platform/lef/sky130_fd_sc_hd.tlef
read_lef $platform/lef/sky130_fd_sc_hd_merged.lef
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# An unconstrained design reports a slack near 1e30, which the parser refuses.
puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
