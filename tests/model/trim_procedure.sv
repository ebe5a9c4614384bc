// Havlic trim procedure

`timescale 1ns / 1ps

module havlic_trim_procedure;

    localparam real clock_period_ns = 10.0;
    localparam real reset_ns        = 5000.0;
    localparam real settle_ns       = 100.0;
    localparam real pump_wait_ns    = 100.0;
    localparam real target_mv       = 15.0;
    localparam real watchdog_ns     = 2.0e6;

    // Model bench's photons
    // With +code the bench injects exactly 64 photons 25 ns apart, as the whole-circuit run does.
    localparam int  photon_count      = 64;
    localparam int  photons_per_step  = 8;
    localparam real photon_spacing_ns = 25.0;
    localparam real anode_width_ns    = 1.0;

    // Photons fall midway between clk edges, so none races the synchroniser.
    localparam real photon_phase_ns = 2.5;

    // Tester's light
    // The procedure lights the SPAD at 3 Mcps of Poisson photons drawn from the model's own generator,
    // seeded by +seed. A tester can't count photons, so the procedure counts the prescaler's wraps,
    // the falling edges of residue[2], and closes the gate after the eighth. At this light the eight
    // wraps take about 22 us, and a photon within the dead time of the last avalanche is lost.
    localparam real light_mcps         = 3.0;
    localparam int  wraps_per_code     = 8;
    localparam int  light_width_ps     = 500;
    localparam real tester_reaction_ns = 100.0;    // the gate closes this long after the eighth edge

    // An exposure that sees no eighth wrap within 100 us fails, which a front end that counts less
    // than a fifth of the light would reach. The 16 exposures then end inside the watchdog.
    localparam real exposure_limit_ns = 1.0e5;

    // Photons closer than 2 ps are moved to 2 ps apart, so that each has a rising edge of its own
    // on the 1 ps time grid. The later one falls far inside the dead time and is never counted.
    localparam int shortest_spacing_ps = 2;

    `include "havlic_model_pins.svh"

    // Start with the inputs low, the buffer selected and trim at code 0
    initial start_inputs(4'd0);

    always #(clock_period_ns / 2.0) clk = ~clk;

    // Light
    int          seed;
    logic [31:0] light_state;
    bit          light_on = 1'b0;
    real         opened_ns;
    int          photons;
    int          wraps;
    int          pumps;

    // Draw from the model's generator, uniform in (0, 1)
    function automatic real uniform();
        light_state = dut.xorshift_step(light_state);
        return dut.unit_interval(light_state);
    endfunction

    // Draw the spacing to the next photon in whole ps
    function automatic int next_spacing_ps();
        int spacing_ps = $rtoi(-1.0e6 / light_mcps * $ln(uniform()) + 0.5);

        return spacing_ps < shortest_spacing_ps ? shortest_spacing_ps : spacing_ps;
    endfunction

    // Light the SPAD while light_on is high
    // Each photon's anode pulse ends halfway to the next photon at the latest.
    initial forever begin
        int spacing_ps;
        int width_ps;

        wait (light_on);
        #(next_spacing_ps() / 1000.0);
        while (light_on) begin
            spacing_ps = next_spacing_ps();
            width_ps = spacing_ps / 2 < light_width_ps ? spacing_ps / 2 : light_width_ps;
            anode = 1'b1;
            photons++;
            #(width_ps / 1000.0);
            anode = 1'b0;
            #((spacing_ps - width_ps) / 1000.0);
            if (light_on && $realtime - opened_ns > exposure_limit_ns)
                $fatal(1, "trim procedure: %0d wraps from %0d photons in %0.0f ns at code %0d, not %0d",
                       wraps, photons, exposure_limit_ns, trim, wraps_per_code);
        end
    end

    // Count the wraps that the tester sees, and the pump pulses as a check
    always @(negedge residue[2])
        if (light_on) wraps++;

    always @(posedge dut.pump)
        if (rst === 1'b0) pumps++;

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

    // Reset, light the SPAD until the eighth wrap and return the staircase height at out in mV
    // The height is eight steps whatever the light. Photons that come between the eighth wrap and the
    // gate's closing stay in the residue, and the next wrap needs eight more, about 2.7 us at this light.
    task automatic exposure(input logic [3:0] code, output real height_mv);
        real level_before;
        real level_after;
        real before_ns;
        int  counted;

        trim = code;
        rst = 1'b1;
        #(reset_ns);
        rst = 1'b0;
        #(settle_ns);
        read_out(level_before);
        before_ns = $realtime;

        // Open the gate under the light and close it after the eighth wrap
        photons = 0;
        wraps = 0;
        pumps = 0;
        opened_ns = $realtime;
        gate = 1'b1;
        light_on = 1'b1;
        wait (wraps == wraps_per_code);
        #(tester_reaction_ns);
        gate = 1'b0;
        light_on = 1'b0;

        // Read out after the last pump
        #(pump_wait_ns);
        read_out(level_after);
        if (pumps != wraps_per_code)
            $fatal(1, "trim procedure: %0d pump pulses after %0d wraps at code %0d", pumps, wraps, code);
        if ($isunknown(residue))
            $fatal(1, "trim procedure: residue %b after the exposure at code %0d", residue, code);
        counted = 8 * wraps + residue;
        height_mv = 1.0e3 * (level_after - level_before);
        $display("trim procedure: code %0d read %0.3f us apart, %0d photons, %0d lost in the dead time",
                 code, ($realtime - before_ns) / 1.0e3, photons, photons - counted);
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

        // Seed the light
        // Icarus leaves the seed unknown after a plusarg that is no number. Scatter the seed as the
        // model does, so small seeds give no run of tiny draws.
        if (!$value$plusargs("seed=%d", seed) || $isunknown(seed) || seed < 1)
            $fatal(1, "trim procedure: give +seed=SEED, a whole number from 1, for the light");
        light_state = dut.scattered(seed);
        $display("trim procedure: %0d wraps a code under %0.1f Mcps of light, seed %0d, dead time %0.3f ns",
                 wraps_per_code, light_mcps, seed, dut.dead_ns);

        // Step the code and keep the one nearest the target
        // A strict comparison keeps the lower code on a tie.
        chosen = -1;
        chosen_distance = 0.0;
        for (int code = 0; code < 16; code++) begin
            exposure(4'(code), height_mv);
            step_mv = height_mv / wraps_per_code;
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
