// Havlic count rate

`timescale 1ns / 1ps

module havlic_count_rate;

    localparam real clock_period_ns = 10.0;
    localparam real reset_ns        = 100.0;
    localparam real settle_ns       = 100.0;
    localparam int  anode_width_ps  = 500;
    localparam real pump_wait_ns    = 100.0;
    localparam real watchdog_ns     = 1000.0;

    // Photons closer than 2 ps are moved to 2 ps apart, so that each has a rising edge of its own
    // on the 1 ps time grid. The later one falls far inside the dead time and is never counted, and
    // the end of the dead time moves by 2 ps at most.
    localparam int  shortest_spacing_ps = 2;

    `include "havlic_model_pins.svh"

    // Start with the inputs low, the buffer selected and trim at code 8
    initial start_inputs(4'd8);

    always #(clock_period_ns / 2.0) clk = ~clk;

    real         rate_mcps;
    int          seed;
    int          photons;
    logic [31:0] stimulus_state;
    int          pumps = 0;
    bit          started = 1'b0;

    // Draw from the model's generator, uniform in (0, 1)
    function automatic real uniform();
        stimulus_state = dut.xorshift_step(stimulus_state);
        return dut.unit_interval(stimulus_state);
    endfunction

    // Draw the spacing to the next photon in whole ps
    function automatic int next_spacing_ps();
        int spacing_ps = $rtoi(-1.0e6 / rate_mcps * $ln(uniform()) + 0.5);

        return spacing_ps < shortest_spacing_ps ? shortest_spacing_ps : spacing_ps;
    endfunction

    // Count the pump pulses after reset
    always @(posedge dut.pump)
        if (rst === 1'b0) pumps++;

    // Read the run's settings
    // Return on a bad one, because $fatal ends the run only at the end of the time step.
    task automatic read_settings(output bit good);
        good = 1'b0;
        if (!$value$plusargs("rate_mcps=%f", rate_mcps))
            $fatal(1, "count rate: no rate, give +rate_mcps=RATE");
        else if (!(rate_mcps > 0.0))
            $fatal(1, "count rate: +rate_mcps must be a rate above 0 Mcps");
        else if (!$value$plusargs("seed=%d", seed) || seed < 1)
            $fatal(1, "count rate: give +seed=SEED, a whole number from 1");
        else if (!$value$plusargs("photons=%d", photons) || photons < 1)
            $fatal(1, "count rate: give +photons=COUNT, a whole number from 1");
        else
            good = 1'b1;
    endtask

    // Stop a run that never reaches its end
    // Twice the photons' mean span lies many standard deviations beyond the longest likely span.
    initial begin
        wait (started);
        #(watchdog_ns + reset_ns + settle_ns + 2.0e3 * photons / rate_mcps);
        $fatal(1, "count rate: no end at %0.0f ns of simulated time", $realtime);
    end

    initial begin
        bit good;
        int spacing_ps;
        int width_ps;
        int counted;

        read_settings(good);
        if (good) begin
            // Scatter the seed as the model does, so small seeds give no run of tiny draws
            stimulus_state = dut.scattered(seed);
            started = 1'b1;
        end
        wait (started && dut.ready);
        $display("count rate: %0d photons at %0.6f Mcps, seed %0d, clk 100 MHz, dead time %0.3f ns",
                 photons, rate_mcps, seed, dut.dead_ns);

        // Reset off the clk edges
        #0.3;
        rst = 1'b1;
        #(reset_ns);
        rst = 1'b0;
        #(settle_ns);

        // Send the photons into the open gate
        gate = 1'b1;
        for (int sent = 0; sent < photons; sent++) begin
            spacing_ps = next_spacing_ps();
            width_ps = spacing_ps / 2 < anode_width_ps ? spacing_ps / 2 : anode_width_ps;
            anode = 1'b1;
            #(width_ps / 1000.0);
            anode = 1'b0;
            #((spacing_ps - width_ps) / 1000.0);
        end

        // Let the last wrap's pump end, then read the count
        #(pump_wait_ns);
        if ($isunknown(residue))
            $fatal(1, "count rate: residue %b at the end", residue);
        counted = 8 * pumps + residue;
        $display("count rate: %0d pumps and residue %0d after %0.1f us", pumps, residue, $realtime / 1.0e3);
        $display("rate %0.6f Mcps photons %0d counted %0d", rate_mcps, photons, counted);
        $finish(0);
    end

endmodule
