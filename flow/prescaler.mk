# Prescaler design configuration

# scripts/prescaler_flow.sh copies these files into build/flow/config and sets PROJECT_ROOT.
export DESIGN_NAME = prescaler
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/prescaler.sv
export SDC_FILE = $(DESIGN_DIR)/prescaler.sdc

# Corners
# Repair at the slow and the fast corner, not at the typical one
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Synthesise for clk's period
export ABC_CLOCK_PERIOD_IN_PS = 10000

# Floorplan
# The platform's grid puts top metal straps 75.6 um apart and needs 54 um of core each way for them.
# So the core is 56 um square in 15 rows, and the cells fill about an eighth of it.
# The margin of 18 um leaves room for the platform's power ring.
export DIE_AREA = 0 0 92 94
export CORE_AREA = 18 18 74 76

# Keep the cells together in the middle
export PLACE_DENSITY = 0.6

# Route on the cells' grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Timing repair
# The port budgets follow the tree, so timing is repaired after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export PRESCALER_SDC = $(DESIGN_DIR)/prescaler.sdc

# Repair hold with a margin
# The flow's slack with both corners in one session differs a little from one corner at a time.
export HOLD_SLACK_MARGIN = 0.05

# Routing
# Decap cells placed after detailed routing break its rules, so only plain fillers go in.
# The detailed router's seed is fixed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED = 1
