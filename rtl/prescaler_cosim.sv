// Havlic prescaler cosimulation wrapper

// Gather the ports into one vector each way, because vlnggen orders ports by its own rule.
// XSPICE lists a vector's bits from the most significant down, so fire and pump sit on top.
module prescaler_cosim (
    input  logic [2:0] inputs,
    output logic [3:0] outputs
);

    prescaler counter (
        .fire    (inputs[2]),
        .clk     (inputs[1]),
        .rst     (inputs[0]),
        .pump    (outputs[3]),
        .residue ({outputs[0], outputs[1], outputs[2]})
    );

endmodule
