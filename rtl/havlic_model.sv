// Havlic real-number model

`timescale 1ns / 1ps

module havlic_model (
    input  logic       anode,
    input  logic       gate,
    input  logic       clk,
    input  logic       rst,
    input  logic       rdsel,
    input  logic [3:0] trim,
    output logic [2:0] residue,
    output real        out
);

    localparam int  parameter_count = 16;
    localparam real long_ago_ns = -1.0e30;

    // Parameters from the file
    real charge_main_fc;
    real charge_group_fc [4];
    real cap_pf;
    real dead_ns;
    real pulse_ns;
    real step_noise_mv;
    real ktc_mv;
    real reset_pedestal_mv;
    real droop_mv_per_us;
    real buffer_shift_v;
    real vrst_v;
    real int_max_v;
    real seed;

    // State
    bit          ready = 1'b0;
    logic [31:0] noise_state;
    real         not_a_number;
    real         last_avalanche_ns = long_ago_ns;
    logic        fire = 1'b0;
    logic        pump;
    logic        pump_before;
    logic        rst_before;
    real         integrator;
    real         settled_ns = 0.0;

    // Name of each parameter, in file order
    function automatic string parameter_name(int index);
        case (index)
            0:  return "charge_main_fc";
            1:  return "charge_group_fc0";
            2:  return "charge_group_fc1";
            3:  return "charge_group_fc2";
            4:  return "charge_group_fc3";
            5:  return "cap_pf";
            6:  return "dead_ns";
            7:  return "pulse_ns";
            8:  return "step_noise_mv";
            9:  return "ktc_mv";
            10: return "reset_pedestal_mv";
            11: return "droop_mv_per_us";
            12: return "buffer_shift_v";
            13: return "vrst_v";
            14: return "int_max_v";
            15: return "seed";
            default: return "";
        endcase
    endfunction

    function automatic int parameter_index(string name);
        for (int index = 0; index < parameter_count; index++)
            if (parameter_name(index) == name) return index;
        return -1;
    endfunction

    function automatic bit is_blank(byte character);
        return character == " " || character == 8'd9 || character == 8'd10 || character == 8'd13;
    endfunction

    function automatic bit is_digit(byte character);
        return character >= "0" && character <= "9";
    endfunction

    function automatic string trimmed(string text);
        int first = 0;
        int last = text.len() - 1;

        while (first <= last && is_blank(text[first])) first++;
        while (last >= first && is_blank(text[last])) last--;
        if (first > last) return "";
        return text.substr(first, last);
    endfunction

    // Accept a sign, digits with one optional point, and an optional exponent
    function automatic bit is_number(string text);
        int position = 0;
        int digits = 0;
        int exponent_digits = 0;

        if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
        while (position < text.len() && is_digit(text[position])) begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;

        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "+" || text[position] == "-")) position++;
            while (position < text.len() && is_digit(text[position])) begin
                position++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 1'b0;
        end
        return position == text.len();
    endfunction

    // Read the parameter file named by +params
    task automatic read_parameters();
        string path;
        string line;
        string name;
        string number;
        int    file;
        int    line_number = 0;
        int    split;
        int    index;
        real   values [parameter_count];
        bit    given [parameter_count];

        if (!$value$plusargs("params=%s", path))
            $fatal(1, "havlic_model: no parameter file, give +params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "havlic_model: cannot open the parameter file %s", path);
        for (index = 0; index < parameter_count; index++) given[index] = 1'b0;

        while ($fgets(line, file) != 0) begin
            line_number++;

            // Drop the comment and the blanks
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "#") begin
                    if (position == 0) line = "";
                    else line = line.substr(0, position - 1);
                    break;
                end
            line = trimmed(line);
            if (line.len() == 0) continue;

            // Split at the equals sign
            split = -1;
            for (int position = 0; position < line.len(); position++)
                if (line[position] == "=") begin
                    split = position;
                    break;
                end
            if (split <= 0 || split == line.len() - 1)
                $fatal(1, "havlic_model: %s line %0d is not 'name = number': %s", path, line_number, line);
            name = trimmed(line.substr(0, split - 1));
            number = trimmed(line.substr(split + 1, line.len() - 1));

            // Check the name and the number
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "havlic_model: %s line %0d has an unknown parameter '%s'", path, line_number, name);
            if (given[index])
                $fatal(1, "havlic_model: %s line %0d gives '%s' a second time", path, line_number, name);
            if (!is_number(number))
                $fatal(1, "havlic_model: %s line %0d has no number for '%s': %s", path, line_number, name, number);
            values[index] = number.atoreal();
            given[index] = 1'b1;
        end
        $fclose(file);

        for (index = 0; index < parameter_count; index++)
            if (!given[index])
                $fatal(1, "havlic_model: %s lacks the parameter '%s'", path, parameter_name(index));

        charge_main_fc     = values[0];
        charge_group_fc[0] = values[1];
        charge_group_fc[1] = values[2];
        charge_group_fc[2] = values[3];
        charge_group_fc[3] = values[4];
        cap_pf             = values[5];
        dead_ns            = values[6];
        pulse_ns           = values[7];
        step_noise_mv      = values[8];
        ktc_mv             = values[9];
        reset_pedestal_mv  = values[10];
        droop_mv_per_us    = values[11];
        buffer_shift_v     = values[12];
        vrst_v             = values[13];
        int_max_v          = values[14];
        seed               = values[15];

        // Check the ranges
        if (cap_pf <= 0.0)
            $fatal(1, "havlic_model: %s needs cap_pf above 0", path);
        if (pulse_ns <= 0.0 || pulse_ns >= dead_ns)
            $fatal(1, "havlic_model: %s needs pulse_ns above 0 and below dead_ns", path);
        if (step_noise_mv < 0.0 || ktc_mv < 0.0)
            $fatal(1, "havlic_model: %s needs step_noise_mv and ktc_mv at 0 or above", path);
        if (int_max_v <= vrst_v)
            $fatal(1, "havlic_model: %s needs int_max_v above vrst_v", path);
        if (seed < 1.0 || seed > 2147483647.0 || seed != $floor(seed))
            $fatal(1, "havlic_model: %s needs seed to be a whole number from 1 to 2147483647", path);
        $display("havlic_model: parameters from %s", path);
    endtask

    // Generator
    // The benches call scattered, xorshift_step and unit_interval through the instance, so their stimulus comes from this one generator.

    // Scatter the seed over all 32 bits
    // Small seeds would otherwise start xorshift on a run of tiny draws.
    function automatic logic [31:0] scattered(logic [31:0] value);
        value ^= value >> 16;
        value *= 32'h85eb_ca6b;
        value ^= value >> 13;
        value *= 32'hc2b2_ae35;
        value ^= value >> 16;
        return value;
    endfunction

    // Step a 32-bit xorshift
    function automatic logic [31:0] xorshift_step(logic [31:0] state);
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    // Map a state into (0, 1)
    function automatic real unit_interval(logic [31:0] state);
        return (state + 0.5) / 4294967296.0;
    endfunction

    // Draw from the xorshift, uniform in (0, 1)
    function automatic real uniform();
        noise_state = xorshift_step(noise_state);
        return unit_interval(noise_state);
    endfunction

    // Draw a unit Gaussian by Box-Muller
    function automatic real gaussian();
        real radius = $sqrt(-2.0 * $ln(uniform()));
        real angle = 2.0 * 3.14159265358979 * uniform();

        return radius * $cos(angle);
    endfunction

    // Step of one pump pulse in volts, fC over pF giving mV
    function automatic real step_v(logic [3:0] code);
        real charge_fc = charge_main_fc;

        if ($isunknown(code)) return not_a_number;
        for (int group = 0; group < 4; group++)
            if (code[group]) charge_fc += charge_group_fc[group];
        return 1.0e-3 * charge_fc / cap_pf;
    endfunction

    // Droop from the last settled time to now
    // It is brought up to date at every clk edge and input event, so between clk edges int lags by up to one period of droop.
    // A negative droop is a rise, as the leakage into int gives on the drawn core, and stops at int_max_v.
    task automatic settle();
        if (rst === 1'b0) begin
            integrator -= 1.0e-6 * droop_mv_per_us * ($realtime - settled_ns);
            if (integrator < 0.0) integrator = 0.0;
            if (integrator > int_max_v) integrator = int_max_v;
        end
        settled_ns = $realtime;
    endtask

    // Drive out, or NaN while the buffer is deselected
    // NaN stands for the high impedance, so a bench that reads a deselected buffer prints nan rather than a level.
    task automatic drive_out();
        out = rdsel === 1'b1 ? integrator + buffer_shift_v : not_a_number;
    endtask

    // Tie int to vrst while rst is high, and sample kTC when it falls
    task automatic follow_reset();
        if (rst === 1'b1)
            integrator = vrst_v;
        else if (rst === 1'b0 && rst_before === 1'b1)
            integrator = vrst_v + 1.0e-3 * (ktc_mv * gaussian() + reset_pedestal_mv);
        else if (rst !== 1'b0)
            integrator = not_a_number;
        rst_before = rst;
        settled_ns = $realtime;
        drive_out();
    endtask

    // Load the parameters before any other process acts
    // int holds NaN, no known charge, until the first reset.
    initial begin
        not_a_number = $bitstoreal(64'h7ff8_0000_0000_0000);
        integrator = not_a_number;
        out = not_a_number;
        read_parameters();
        noise_state = scattered($rtoi(seed));
        ready = 1'b1;
        follow_reset();
    end

    // Front end
    // Every avalanche restarts the dead time, counted or not, because the anode
    // stays above the sense threshold until the quench has recharged it.
    // The fire pulse carries the gate level that the edge flip-flop samples.
    always @(posedge anode) begin
        wait (ready);
        if ($realtime - last_avalanche_ns >= dead_ns) begin
            fire <= gate;
            fire <= #(pulse_ns) 1'b0;
        end
        last_avalanche_ns = $realtime;
    end

    prescaler counter (
        .fire    (fire),
        .clk     (clk),
        .rst     (rst),
        .pump    (pump),
        .residue (residue)
    );

    // Integrator
    always @(rst) begin
        wait (ready);
        follow_reset();
    end

    // Add the step at the end of each pump pulse
    always @(pump) begin
        wait (ready);
        if (rst === 1'b0) begin
            settle();
            if (pump_before === 1'b1 && pump === 1'b0) begin
                integrator += step_v(trim) + 1.0e-3 * step_noise_mv * gaussian();
                if (integrator > int_max_v) integrator = int_max_v;
            end else if ($isunknown(pump)) begin
                integrator = not_a_number;
            end
            drive_out();
        end
        pump_before = pump;
    end

    // Bring the droop up to date at every clk edge
    always @(posedge clk) begin
        wait (ready);
        settle();
        drive_out();
    end

    // Buffer
    always @(rdsel) begin
        wait (ready);
        settle();
        drive_out();
    end

endmodule
