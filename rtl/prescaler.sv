// Havlic prescaler

module prescaler (
    input  logic       fire,
    input  logic       clk,
    input  logic       rst,
    output logic       pump,
    output logic [2:0] residue
);

    logic [2:0] count;
    logic       sync_first;
    logic       sync_second;
    logic       previous;

    // Count photons on the rising edge of fire
    always_ff @(posedge fire or posedge rst) begin
        if (rst) count <= 3'd0;
        else     count <= count + 3'd1;
    end

    // Move the synchroniser only while a stage differs from the one before it
    // With every stage equal a clk edge changes nothing, so the enable leaves the logic as it was,
    // and the gate-level view turns it into a kit clock gate that stops the idle clock.
    logic moving;
    assign moving = (count[2] ^ sync_first) | (sync_first ^ sync_second) | (sync_second ^ previous);

    // Synchronise the top bit into the clk domain
    // Reset clears these flip-flops too, so a wrap that reset causes gives no pump.
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            sync_first  <= 1'b0;
            sync_second <= 1'b0;
            previous    <= 1'b0;
        end else if (moving) begin
            sync_first  <= count[2];
            sync_second <= sync_first;
            previous    <= sync_second;
        end
    end

    // Pump for one clk period on the falling edge of the top bit
    assign pump    = previous & ~sync_second;
    assign residue = count;

endmodule
