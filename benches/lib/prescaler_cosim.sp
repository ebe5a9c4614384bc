* Havlic prescaler cosimulation view
.subckt prescaler fire clk rst pump residue0 residue1 residue2 vddl vss

* input buffers
xbuffer_fire fire_buffered fire vddl vss sg13g2_buf_1    ; smallest kit buffer, so the driver sees one gate
xbuffer_clk clk_buffered clk vddl vss sg13g2_buf_1
xbuffer_rst rst_buffered rst vddl vss sg13g2_buf_1

* analog to digital
abridge_in [fire_buffered clk_buffered rst_buffered] [fire_digital clk_digital rst_digital] bridge_in
.model bridge_in adc_bridge (in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=1p fall_delay=1p)

* counter model
* Delay the outputs by the clock-to-output time of the kit's flip-flops, as the gate-level view shows at tt.
acounter [fire_digital clk_digital rst_digital] [pump_digital residue0_digital residue1_digital residue2_digital] counter_model
.model counter_model d_cosim (simulation="$ROOT/build/prescaler/prescaler.so" delay=250p)

* digital to analog
abridge_out [pump_digital residue0_digital residue1_digital residue2_digital] [pump_level residue0_level residue1_level residue2_level] bridge_out
.model bridge_out dac_bridge (out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=50p t_fall=50p input_load=1f)

* output buffers
xbuffer_pump pump pump_level vddl vss sg13g2_buf_1    ; smallest kit buffer, as in the gate-level view
xbuffer_residue0 residue0 residue0_level vddl vss sg13g2_buf_1
xbuffer_residue1 residue1 residue1_level vddl vss sg13g2_buf_1
xbuffer_residue2 residue2 residue2_level vddl vss sg13g2_buf_1
.ends prescaler
