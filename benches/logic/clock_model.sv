//------------------------------------------------------------------------------
// clock_model.sv  Behavioural divider, phase decode and switches
//------------------------------------------------------------------------------

`timescale 1ps / 1ps

module clock_model (
    input  logic       clk8,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       bypass,
    output logic       q3,
    output logic [7:0] phase,
    output logic [7:0] switch_on
);

    // Counter held at 0000 by the same term as ctrl
    logic       clear_n;
    logic [3:0] state;
    logic       feedback;

    assign clear_n  = rst_n & enable;

    // Self-correcting Johnson feedback, NOT s3 on the legal loop
    assign feedback = ~(state[3] | (state[2] & ~state[1]));

    always_ff @(posedge clk8 or negedge clear_n) begin
        if (!clear_n)
            state <= 4'b0000;
        else
            state <= {state[2:0], feedback};
    end

    assign q3 = state[3];

    // Phase decode of the notch, one pair of counter outputs a phase
    assign phase[0] = ~state[3] & ~state[0];
    assign phase[1] =  state[0] & ~state[1];
    assign phase[2] =  state[1] & ~state[2];
    assign phase[3] =  state[2] & ~state[3];
    assign phase[4] =  state[3] &  state[0];
    assign phase[5] = ~state[0] &  state[1];
    assign phase[6] = ~state[1] &  state[2];
    assign phase[7] = ~state[2] &  state[3];

    // A switch conducts on its phase or while bypass is high
    assign switch_on = phase | {8{bypass}};

endmodule
