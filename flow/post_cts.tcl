# Timing repair after the clock tree

# Read the SDC again, so the port budgets count from the tree's mean arrival.
# The flow has unset SDC_FILE by now, so the design configuration passes the path as PRESCALER_SDC.
set ::clock_tree_built 1
read_sdc $::env(PRESCALER_SDC)

# Estimate the wires again after the new loads
estimate_parasitics -placement

# Repair setup and hold at both corners
repair_timing_helper

# Legalise the repaired cells
detailed_placement
check_placement -verbose
