//------------------------------------------------------------------------------
// ctrl.sv  Start-up sequencer of the Dantrap notch
//------------------------------------------------------------------------------

module ctrl (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    output logic bypass,
    output logic ready
);

    // Same term as the divider's reset, so both leave reset together and the
    // first clk edge comes four master cycles after release.
    logic clear_n;
    assign clear_n = rst_n & enable;

    // Sixteen cycles, then the top bit stops the count
    logic [4:0] count;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n)
            count <= '0;
        else if (!count[4])
            count <= count + 5'd1;
    end

    assign ready  = count[4];
    assign bypass = ~count[4];

endmodule
