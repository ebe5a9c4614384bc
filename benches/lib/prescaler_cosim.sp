* Havlic prescaler cosimulation view
.subckt prescaler fire clk rst pump residue0 residue1 residue2 vddl vss

* input loads
* Each input carries the input capacitance of a kit sg13g2_buf_1 (2.3 fF), and the bridge's
* 50 ps delay stands for that buffer's delay. With a 1 ps delay, runs with steps over 0.1 ns
* stopped with 'timestep too small' at clock edges.
xload_fire fire vss cparasitic c=2.3f
xload_clk clk vss cparasitic c=2.3f
xload_rst rst vss cparasitic c=2.3f

* analog to digital
abridge_in [fire clk rst] [fire_digital clk_digital rst_digital] bridge_in
.model bridge_in adc_bridge (in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=50p fall_delay=50p)

* counter model
* Delay the outputs by the clock-to-output time of the kit's flip-flops, as the gate-level view shows at tt.
acounter [fire_digital clk_digital rst_digital] [pump_digital residue0_digital residue1_digital residue2_digital] counter_model
.model counter_model d_cosim (simulation="$ROOT/build/prescaler/prescaler.so" delay=250p)

* digital to analog
abridge_out [pump_digital residue0_digital residue1_digital residue2_digital] [pump_level residue0_level residue1_level residue2_level] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=50p t_fall=50p input_load=1f)

* pump output
xbuffer_pump pump pump_level vddl vss sg13g2_buf_1    ; smallest kit buffer, as in the gate-level view, drives the pump shifter

* residue outputs
* Each residue bit leaves through a kit buffer's output resistance, since only the column's reader sees it.
rbuffer_residue0 residue0 residue0_level 1.5k
rbuffer_residue1 residue1 residue1_level 1.5k
rbuffer_residue2 residue2 residue2_level 1.5k
.ends prescaler
