# Prescaler timing intent

# Load the port budget helpers
# They count port delays from the clock tree's mean arrival once the tree is built.
source /opt/signoff/sdc.tcl

# Clocks
# clk sets the pump's width at 100 MHz.
create_clock -name clk -period 10.0 [get_ports clk]

# fire is the photon pulse from the front end, which re-arms after the dead time. Under light its
# edges come as close as the shortest dead time that the dead-time row allows, 7 ns, though the
# front end measures 10.2 to 12.6 ns. Its shortest high time is the photon pulse row's lower limit
# of 1.5 ns.
create_clock -name fire -period 7.0 -waveform {0 1.5} [get_ports fire]

# Allow for jitter and skew
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Clock crossing
# Photons arrive at random against clk, so no edge of one clock has a fixed place against the other.
# Only the count's top bit crosses, and only into the two-flop synchroniser (sync_first, sync_second),
# which resolves it. No path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fire]

# Port environment
# Every port faces a level shifter on the 1.2 V side.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Reset
# rst clears the registers at once and is released at any time against both clocks.
# A release near an edge is harmless. Every register's next state is then its reset state,
# but for the count's low bit, which counts the photon of that edge or not.
# So rst keeps a bound on its delay and loses only its removal checks.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst]
set_false_path -hold -from [get_ports rst]

# Outputs
# pump leaves from the clk domain and the residue from the fire domain.
set clk_arrival [at_mean_arrival clk]
set_output_delay {*}$clk_arrival -max 2.0 [get_ports pump]
set_output_delay {*}$clk_arrival -min 0.0 [get_ports pump]
set fire_arrival [at_mean_arrival fire]
set_output_delay {*}$fire_arrival -max 2.0 [get_ports {residue[*]}]
set_output_delay {*}$fire_arrival -min 0.0 [get_ports {residue[*]}]

# Derate
# Cells and wires vary by 5 % along a path.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
