// Havlic logic bench

`timescale 1ns / 1ps

module havlic_logic_bench;

    // Figures of tests/cases/logic_bench.params
    localparam real charge_main_fc    = 22.0;
    localparam real charge_group0_fc  = 1.1;
    localparam real charge_group1_fc  = 2.3;
    localparam real charge_group2_fc  = 3.9;
    localparam real charge_group3_fc  = 8.2;
    localparam real cap_pf            = 2.0;
    localparam real int_max_v         = 0.4;
    localparam real droop_mv_per_us   = 0.1;
    localparam real dead_ns           = 10.0;
    localparam real pulse_ns          = 2.0;
    localparam real vrst_v            = 0.2;
    localparam real reset_pedestal_mv = -0.4;
    localparam real buffer_shift_v    = 1.0;

    // Run
    localparam real clock_period_ns = 10.0;
    localparam real reset_ns        = 5000.0;
    localparam int  photon_count    = 800;
    localparam int  reset_at_first  = 300;
    localparam int  reset_at_second = 550;
    localparam int  stimulus_seed   = 20261;
    localparam int  shown_failures  = 20;
    localparam real level_tolerance = 1.0e-9;
    localparam real rise_tolerance  = 1.0e-12;
    localparam real watchdog_ns     = 2.0e6;

    `include "havlic_model_pins.svh"

    // Start with the inputs low, the buffer selected and trim at code 8
    initial start_inputs(4'd8);

    always #(clock_period_ns / 2.0) clk = ~clk;

    // Reference state
    int          failures = 0;
    logic [31:0] stimulus_state;
    real         last_avalanche_ns = -1.0e30;
    int          count = 0;
    int          photons = 0;
    int          accepted = 0;
    int          counted = 0;
    int          dead_photons = 0;
    int          closed_photons = 0;
    int          wraps_expected = 0;
    int          wraps_seen = 0;
    int          pumps = 0;
    int          fires = 0;
    int          clipped = 0;
    int          clock_edges = 0;
    int          pending [$];
    real         expected_level;
    real         expected_ns = 0.0;
    real         pump_rise_ns;
    real         fire_rise_ns;
    real         level_before;
    bit          pump_on = 1'b0;
    bit          fire_on = 1'b0;

    task automatic fail(string message);
        failures++;
        if (failures <= shown_failures)
            $display("logic bench: check failed at %0.3f ns, %s", $realtime, message);
    endtask

    // Draw the stimulus from the model's generator, with a fixed seed
    function automatic real uniform();
        stimulus_state = dut.xorshift_step(stimulus_state);
        return dut.unit_interval(stimulus_state);
    endfunction

    function automatic real step_v(logic [3:0] code);
        real charge_fc = charge_main_fc;

        if (code[0]) charge_fc += charge_group0_fc;
        if (code[1]) charge_fc += charge_group1_fc;
        if (code[2]) charge_fc += charge_group2_fc;
        if (code[3]) charge_fc += charge_group3_fc;
        return 1.0e-3 * charge_fc / cap_pf;
    endfunction

    // Expected int now, drooping from the last reference point
    function automatic real expected_int();
        real level;

        if (rst) return vrst_v;
        level = expected_level - 1.0e-6 * droop_mv_per_us * ($realtime - expected_ns);
        return level < 0.0 ? 0.0 : level;
    endfunction

    // Tell NaN, the model's mark for no level
    // Compare the bits, because a simulator may fold value != value to false.
    function automatic bit is_nan(real value);
        logic [63:0] bits = $realtobits(value);

        return bits[62:52] == 11'h7ff && bits[51:0] != 52'd0;
    endfunction

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Compare int and out with the reference
    task automatic check_level(string moment);
        real expected = expected_int();

        if (!(magnitude(dut.integrator - expected) < level_tolerance))
            fail($sformatf("int %0.9f V %s, expected %0.9f V", dut.integrator, moment, expected));
        if (rdsel && !(magnitude(out - (dut.integrator + buffer_shift_v)) < rise_tolerance))
            fail($sformatf("out %0.9f V with int %0.9f V %s", out, dut.integrator, moment));
        if (!rdsel && !is_nan(out))
            fail($sformatf("out %0.9f V with rdsel low %s, expected no level", out, moment));
    endtask

    // Compare the parameters that the model read with this bench's own
    task automatic check_parameter(string name, real model_value, real bench_value);
        if (model_value != bench_value)
            fail($sformatf("the model read %s as %g, expected %g", name, model_value, bench_value));
    endtask

    // Count clk edges for the synchroniser check
    always @(posedge clk) clock_edges++;

    // Expect a pump two clk edges after each wrap
    always @(negedge residue[2]) begin
        if (rst === 1'b0) begin
            wraps_seen++;
            pending.push_back(clock_edges + 2);
        end
    end

    // Check each pump's start against its wrap
    always @(posedge dut.pump) begin
        pumps++;
        pump_on = 1'b1;
        pump_rise_ns = $realtime;
        if (pending.size() == 0)
            fail("pump without a wrap");
        else if (pending[0] != clock_edges)
            fail($sformatf("pump %0d clk edges after its wrap, expected 2", clock_edges - pending.pop_front() + 2));
        else
            void'(pending.pop_front());

        #0.001;
        level_before = dut.integrator;
        check_level("at the start of a pump");
    end

    // Check each pump's width and its step
    always @(negedge dut.pump) begin
        real width_ns;
        real settled_before;
        real expected;

        if (pump_on) begin
            pump_on = 1'b0;
            width_ns = $realtime - pump_rise_ns;
            if (magnitude(width_ns - clock_period_ns) > 0.0005)
                fail($sformatf("pump %0.3f ns wide, expected one clk period", width_ns));

            #0.001;
            settled_before = level_before - 1.0e-6 * droop_mv_per_us * width_ns;
            expected = settled_before + step_v(trim);
            if (expected > int_max_v) begin
                expected = int_max_v;
                clipped++;
            end
            if (!(magnitude(dut.integrator - expected) < rise_tolerance))
                fail($sformatf("int rose %0.9f V at code %0d, expected %0.9f V", dut.integrator - settled_before, trim, expected - settled_before));

            expected = expected_int() + step_v(trim);
            expected_level = expected > int_max_v ? int_max_v : expected;
            expected_ns = $realtime;
            check_level("after a pump");
        end
    end

    // Check each fire pulse's width
    always @(posedge dut.fire) begin
        fires++;
        fire_on = 1'b1;
        fire_rise_ns = $realtime;
    end

    always @(negedge dut.fire) begin
        if (fire_on && magnitude($realtime - fire_rise_ns - pulse_ns) > 0.0005)
            fail($sformatf("fire pulse %0.3f ns wide, expected %0.3f ns", $realtime - fire_rise_ns, pulse_ns));
        fire_on = 1'b0;
    end

    // Send one avalanche and update the reference count
    task automatic avalanche(output bit fires_now);
        fires_now = gate && $realtime - last_avalanche_ns >= dead_ns;
        if (!gate) closed_photons++;
        else if (!fires_now) dead_photons++;
        last_avalanche_ns = $realtime;
        photons++;
        anode = 1'b1;

        if (fires_now) begin
            accepted++;
            if (!rst) begin
                counted++;
                if (count == 7) wraps_expected++;
                count = (count + 1) % 8;
            end
        end
    endtask

    // Check the counter and the fire pulse shortly after an avalanche
    task automatic check_avalanche(bit fires_now);
        if (residue !== count[2:0])
            fail($sformatf("residue %0d, expected %0d", residue, count));
        if (dut.fire !== fires_now)
            fail($sformatf("fire %b, expected %b", dut.fire, fires_now));
    endtask

    // Move a time off the clk edges, so that no photon races the synchroniser
    function automatic real clear_of_clock(real spacing_ns);
        real phase = $realtime + spacing_ns;

        phase = phase - clock_period_ns / 2.0 * $floor(phase / (clock_period_ns / 2.0));
        if (phase < 0.05 || phase > clock_period_ns / 2.0 - 0.05) return spacing_ns + 0.1;
        return spacing_ns;
    endfunction

    // Draw the spacing to the next photon
    function automatic real next_spacing();
        real kind = uniform();

        if (kind < 0.10) return 1.5 + 8.3 * uniform();
        if (kind < 0.50) return dead_ns + 0.2 + 40.0 * uniform();
        if (kind < 0.90) return 50.0 + 950.0 * uniform();
        return 1000.0 + 3000.0 * uniform();
    endfunction

    // Send a photon and shape the interval after it
    task automatic photon_and_gap();
        bit  fires_now;
        real spacing_ns = next_spacing();
        real width_ns = spacing_ns / 2.0 < 1.0 ? spacing_ns / 2.0 : 1.0;
        bit  toggle_gate = uniform() < 0.35;
        real toggle_ns = spacing_ns * (0.2 + 0.6 * uniform());
        bit  change_trim = spacing_ns > 200.0 && uniform() < 0.1;
        bit  toggle_rdsel = spacing_ns > 200.0 && uniform() < 0.1;
        logic [3:0] code = 4'($rtoi(16.0 * uniform()));

        spacing_ns = clear_of_clock(spacing_ns);
        avalanche(fires_now);
        fork
            begin
                #0.5;
                check_avalanche(fires_now);
            end
            begin
                #(width_ns);
                anode = 1'b0;
            end
            begin
                #(toggle_ns);
                if (toggle_gate) gate = ~gate;
            end
            begin
                #(spacing_ns / 2.0);
                if (change_trim) trim = code;
                if (toggle_rdsel) rdsel = ~rdsel;
            end
            #(spacing_ns);
        join
    endtask

    // Reset, with photons inside the gate while rst is high
    task automatic reset_with_photons(int photons_inside);
        bit fires_now;

        #200.0;
        rst = 1'b1;
        count = 0;
        #0.001;
        check_level("as rst rises");
        if (residue !== 3'd0)
            fail($sformatf("residue %b as rst rises, expected 0", residue));

        gate = 1'b1;
        repeat (photons_inside) begin
            #100.0;
            avalanche(fires_now);
            #0.5;
            check_avalanche(fires_now);
            #0.5;
            anode = 1'b0;
        end
        #(reset_ns - 101.0 * photons_inside);
        check_level("at the end of reset");
        if (residue !== 3'd0)
            fail($sformatf("residue %b at the end of reset, expected 0", residue));

        rst = 1'b0;
        expected_level = vrst_v + 1.0e-3 * reset_pedestal_mv;
        expected_ns = $realtime;
        #0.001;
        check_level("as rst falls");
        if (residue !== 3'd0)
            fail($sformatf("residue %b as rst falls, expected 0", residue));
        #100.0;
    endtask

    task automatic show_progress(int sent);
        $display("logic bench: %0d of %0d photons, %0d counted, %0d pumps, int %0.4f V, %0d failures so far",
                 sent, photon_count, counted, pumps, dut.integrator, failures);
    endtask

    // Stop a run that never reaches its end
    initial begin
        #(watchdog_ns);
        $fatal(1, "logic bench: no end after %0.0f ns of simulated time", watchdog_ns);
    end

    initial begin
        stimulus_state = stimulus_seed;
        wait (dut.ready);
        $display("logic bench: %0d photons at 100 MHz clk, seed %0d", photon_count, stimulus_seed);

        // Check the parameters that the model read
        check_parameter("charge_main_fc", dut.charge_main_fc, charge_main_fc);
        check_parameter("charge_group_fc0", dut.charge_group_fc[0], charge_group0_fc);
        check_parameter("charge_group_fc1", dut.charge_group_fc[1], charge_group1_fc);
        check_parameter("charge_group_fc2", dut.charge_group_fc[2], charge_group2_fc);
        check_parameter("charge_group_fc3", dut.charge_group_fc[3], charge_group3_fc);
        check_parameter("cap_pf", dut.cap_pf, cap_pf);
        check_parameter("int_max_v", dut.int_max_v, int_max_v);
        check_parameter("droop_mv_per_us", dut.droop_mv_per_us, droop_mv_per_us);
        check_parameter("dead_ns", dut.dead_ns, dead_ns);
        check_parameter("pulse_ns", dut.pulse_ns, pulse_ns);
        check_parameter("step_noise_mv", dut.step_noise_mv, 0.0);
        check_parameter("ktc_mv", dut.ktc_mv, 0.0);
        check_parameter("vrst_v", dut.vrst_v, vrst_v);
        check_parameter("reset_pedestal_mv", dut.reset_pedestal_mv, reset_pedestal_mv);
        check_parameter("buffer_shift_v", dut.buffer_shift_v, buffer_shift_v);

        // Reset from power-up, off the clk edges
        #0.3;
        reset_with_photons(0);
        $display("logic bench: out of reset, int %0.4f V", dut.integrator);

        // Send the photon train
        for (int index = 0; index < photon_count; index++) begin
            if (index == reset_at_first || index == reset_at_second) begin
                reset_with_photons(5);
                $display("logic bench: reset after %0d photons of the train", index);
            end
            photon_and_gap();
            if ((index + 1) % 100 == 0) show_progress(index + 1);
        end

        // Let the last pump finish, then look just after a clk edge
        // The model brings its droop up to date at clk edges, so a level read between them lags by up to one clk period.
        #(reset_ns);
        @(posedge clk);
        #0.001;
        check_level("at the end");
        if (residue !== count[2:0])
            fail($sformatf("residue %0d at the end, expected %0d", residue, count));
        if (pending.size() != 0)
            fail($sformatf("%0d wraps gave no pump", pending.size()));
        if (pumps != wraps_expected)
            fail($sformatf("%0d pumps for %0d wraps", pumps, wraps_expected));
        if (wraps_seen != wraps_expected)
            fail($sformatf("the top bit fell %0d times for %0d wraps", wraps_seen, wraps_expected));
        if (fires != accepted)
            fail($sformatf("%0d fire pulses for %0d accepted photons", fires, accepted));

        $display("logic bench: %0d photons, %0d outside the gate, %0d in the dead time, %0d counted, %0d wraps, %0d pumps, %0d of them clipped at int_max_v",
                 photons, closed_photons, dead_photons, counted, wraps_expected, pumps, clipped);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
