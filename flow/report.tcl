# Timing of the routed jormash_dig at one corner, read by flow/run.sh:
#   openroad -no_init -exit flow/report.tcl
# with JORMASH_ROOT, FLOW_RESULTS (the flow's results folder), CORNER_NAME and CORNER_LIB set.
# One Liberty a session (as the sign-off times), the flow's own final database and its
# extracted parasitics, the committed SDC (which sets the 5% derate; set again here).
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(JORMASH_ROOT)/flow/constraint.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set corner $::env(CORNER_NAME)
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
# rst_n and trim_in have no input delay, trim_out no output delay: each is bounded by
# set_max_delay instead (constraint.sdc). An endpoint that nothing constrains is printed by
# the line below as a warning, which flow/run.sh refuses; so does a slack that is not a number.
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
puts "setup_slack_${corner}_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_${corner}_ns = [format %.3f [worst_slack -min]]"
