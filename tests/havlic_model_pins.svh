// Havlic model pins

// Declare the pins and instantiate the model as dut
// The pins start unknown. The reset test keeps them so, and the other benches call start_inputs at time 0.
logic       anode;
logic       gate;
logic       clk;
logic       rst;
logic       rdsel;
logic [3:0] trim;
logic [2:0] residue;
real        out;

havlic_model dut (
    .anode   (anode),
    .gate    (gate),
    .clk     (clk),
    .rst     (rst),
    .rdsel   (rdsel),
    .trim    (trim),
    .residue (residue),
    .out     (out)
);

// Drive the inputs low with the buffer selected and the given trim code
task automatic start_inputs(logic [3:0] code);
    anode = 1'b0;
    gate = 1'b0;
    clk = 1'b0;
    rst = 1'b0;
    rdsel = 1'b1;
    trim = code;
endtask
