// Havlic reset test

`timescale 1ns / 1ps

module havlic_reset_test;

    localparam real clock_period_ns = 10.0;
    localparam real power_up_ns     = 100.0;
    localparam real reset_ns        = 5000.0;
    localparam int  checked_cycles  = 300;
    localparam int  stimulus_seed   = 4021;

    // Leave every input unknown until the test drives it
    `include "havlic_model_pins.svh"

    logic [31:0] stimulus_state;
    bit          clock_running = 1'b0;
    bit          checking = 1'b0;
    int          pumps = 0;
    bit          residue_unknown = 1'b0;
    bit          out_unknown = 1'b0;
    bit          pump_unknown = 1'b0;
    bit          counter_residue_unknown = 1'b0;
    int          unknown_outputs;

    // Draw the stimulus from the model's generator, with a fixed seed
    function automatic real uniform();
        stimulus_state = dut.xorshift_step(stimulus_state);
        return dut.unit_interval(stimulus_state);
    endfunction

    // Tell NaN, the model's mark for no level
    // Compare the bits, because a simulator may fold value != value to false.
    function automatic bit is_nan(real value);
        logic [63:0] bits = $realtobits(value);

        return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
    endfunction

    function automatic logic random_bit();
        return uniform() < 0.5;
    endfunction

    // Run clk once the inputs leave X
    always begin
        wait (clock_running);
        #(clock_period_ns / 2.0) clk = ~clk;
    end

    // Send photons at random, with the gate mostly open
    always begin
        wait (clock_running);
        #(15.3 + 45.0 * uniform());
        anode = 1'b1;
        if (uniform() < 0.2) gate = uniform() < 0.8;
        #1.0;
        anode = 1'b0;
        if (uniform() < 0.1) trim = 4'($rtoi(16.0 * uniform()));
    end

    // Look at every output on each clk falling edge
    always @(negedge clk) begin
        if (checking) begin
            residue_unknown |= $isunknown(residue);
            out_unknown |= is_nan(out);
            pump_unknown |= $isunknown(dut.counter.pump);
            counter_residue_unknown |= $isunknown(dut.counter.residue);
        end
    end

    always @(posedge dut.pump) if (checking) pumps++;

    initial begin
        stimulus_state = stimulus_seed;

        // Power up with every input unknown
        $display("reset test: power-up with every input unknown");
        #(power_up_ns);
        if (!$isunknown(residue) || !is_nan(out))
            $fatal(1, "reset test: the outputs are known before any reset, so this test cannot see an unknown");

        // Hold rst high with random inputs
        $display("reset test: rst high for %0.0f ns with random inputs", reset_ns);
        rst = 1'b1;
        anode = 1'b0;
        gate = random_bit();
        rdsel = random_bit();
        trim = 4'($rtoi(16.0 * uniform()));
        clk = random_bit();
        clock_running = 1'b1;
        #(reset_ns / 2.0);
        rdsel = random_bit();
        #(reset_ns / 2.0 + 0.3);

        // Release rst and read the buffer
        rst = 1'b0;
        rdsel = 1'b1;
        checking = 1'b1;
        $display("reset test: rst low, outputs checked over %0d clk cycles", checked_cycles);
        repeat (checked_cycles) @(posedge clk);
        checking = 1'b0;

        if (residue_unknown) $display("reset test: residue of the model is unknown");
        if (out_unknown) $display("reset test: out of the model has no level");
        if (pump_unknown) $display("reset test: pump of the prescaler is unknown");
        if (counter_residue_unknown) $display("reset test: residue of the prescaler is unknown");
        unknown_outputs = residue_unknown + out_unknown + pump_unknown + counter_residue_unknown;
        $display("reset test: %0d pumps after reset, out %0.4f V", pumps, out);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
