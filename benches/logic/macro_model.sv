//------------------------------------------------------------------------------
// macro_model.sv  ctrl with the behavioural clock path, for the testbenches
//------------------------------------------------------------------------------

module macro_model (
    input  logic       clk8,
    input  logic       rst_n,
    input  logic       enable,
    output logic       q3,
    output logic       bypass,
    output logic       ready,
    output logic [7:0] phase,
    output logic [7:0] switch_on
);

    clock_model model (
        .clk8      (clk8),
        .rst_n     (rst_n),
        .enable    (enable),
        .bypass    (bypass),
        .q3        (q3),
        .phase     (phase),
        .switch_on (switch_on)
    );

    ctrl dut (
        .clk    (q3),
        .rst_n  (rst_n),
        .enable (enable),
        .bypass (bypass),
        .ready  (ready)
    );

endmodule

// Pins and instance of the macro, as every testbench declares them. The
// testbenches are compiled after this file, so they see the definition.
`define MACRO_MODEL_INSTANCE \
    logic       clk8;      \
    logic       rst_n;     \
    logic       enable;    \
    logic       q3;        \
    logic       bypass;    \
    logic       ready;     \
    logic [7:0] phase;     \
    logic [7:0] switch_on; \
    macro_model macro (.*);

// Ends a testbench that hangs, with a line its log reader knows
module time_limit #(
    parameter longint LIMIT_PS = 1000000,
    parameter string  NAME     = "bench"
);

    initial begin
        #(LIMIT_PS);
        $display("%s: time-out", NAME);
        $fatal(1);
    end

endmodule
