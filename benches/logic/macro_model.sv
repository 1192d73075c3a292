//------------------------------------------------------------------------------
// macro_model.sv  ctrl with the behavioural clock path and switches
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
