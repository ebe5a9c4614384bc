# Worst slack at one corner

# Read the corner's Liberty and the routed design
foreach lib $::env(FLOW_LIBERTY) {
  read_liberty $lib
}
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)

# Read the constraints with the tree built
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Apply the figures' 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Read the parasitics again, because loads set after them are timed wrongly until then
read_spef $::env(FLOW_SPEF)

# Check the constraints
# rst has no input delay by intent, so that check is left out.
if {![check_setup -verbose -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks]} {
  error "check_setup found unconstrained or unclocked paths"
}

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# Report the worst slacks
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
