// Havlic trim procedure

`timescale 1ns / 1ps

module havlic_trim_procedure;

    localparam real clock_period_ns   = 10.0;
    localparam real reset_ns          = 5000.0;
    localparam real settle_ns         = 100.0;
    localparam int  photon_count      = 64;
    localparam int  photons_per_step  = 8;
    localparam real photon_spacing_ns = 25.0;
    localparam real anode_width_ns    = 1.0;
    localparam real pump_wait_ns      = 100.0;
    localparam real target_mv         = 15.0;
    localparam real watchdog_ns       = 1.0e6;

    // Photons fall midway between clk edges, so none races the synchroniser.
    localparam real photon_phase_ns = 2.5;

    `include "havlic_model_pins.svh"

    // Start with the inputs low, the buffer selected and trim at code 0
    initial start_inputs(4'd0);

    always #(clock_period_ns / 2.0) clk = ~clk;

    // Tell NaN, the model's mark for no level
    function automatic bit is_nan(real value);
        logic [63:0] bits = $realtobits(value);

        return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
    endfunction

    // Read out just after a clk edge
    // The model brings its droop up to date at clk edges, so a level read between them lags.
    task automatic read_out(output real level);
        @(posedge clk);
        #0.001;
        level = out;
        if (is_nan(level))
            $fatal(1, "trim procedure: out holds no level at %0.3f ns", $realtime);
    endtask

    // Reset, inject the photons and return the staircase height at out in mV
    task automatic staircase(input logic [3:0] code, output real height_mv);
        real level_before;
        real level_after;

        trim = code;
        rst = 1'b1;
        #(reset_ns);
        rst = 1'b0;
        #(settle_ns);
        read_out(level_before);

        gate = 1'b1;
        #(photon_phase_ns);
        repeat (photon_count) begin
            anode = 1'b1;
            #(anode_width_ns);
            anode = 1'b0;
            #(photon_spacing_ns - anode_width_ns);
        end
        gate = 1'b0;

        #(pump_wait_ns);
        read_out(level_after);
        if (residue !== 3'd0)
            $fatal(1, "trim procedure: residue %b after %0d photons at code %0d, expected 0", residue, photon_count, code);
        height_mv = 1.0e3 * (level_after - level_before);
    endtask

    initial begin
        #(watchdog_ns);
        $fatal(1, "trim procedure: no end after %0.0f ns of simulated time", watchdog_ns);
    end

    initial begin
        int  only_code;
        int  chosen;
        real height_mv;
        real step_mv;
        real distance;
        real chosen_distance;

        wait (dut.ready);

        // Measure one code for the model bench
        if ($value$plusargs("code=%d", only_code)) begin
            if (only_code < 0 || only_code > 15)
                $fatal(1, "trim procedure: +code=%0d is not a trim code", only_code);
            staircase(4'(only_code), height_mv);
            $display("trim procedure: code %0d step %0.6f mV", only_code, height_mv / photons_per_step);
            $display("height_mv = %0.6f", height_mv);
            $finish(0);
        end

        // Step the code and keep the one nearest the target
        // A strict comparison keeps the lower code on a tie.
        chosen = -1;
        chosen_distance = 0.0;
        for (int code = 0; code < 16; code++) begin
            staircase(4'(code), height_mv);
            step_mv = height_mv / photons_per_step;
            $display("trim procedure: code %0d step %0.6f mV", code, step_mv);
            distance = step_mv > target_mv ? step_mv - target_mv : target_mv - step_mv;
            if (chosen < 0 || distance < chosen_distance) begin
                chosen = code;
                chosen_distance = distance;
            end
        end
        $display("chosen_code = %0d", chosen);
        $finish(0);
    end

endmodule
