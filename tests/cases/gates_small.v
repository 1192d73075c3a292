/* Gate-level netlist in the form Yosys writes */

module small(clk, rst_n, sel, out);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input sel;
  wire sel;
  output out;
  wire out;
  wire _0_;
  wire [1:0] state;
  tk_inv _1_ (
    .A(state[0]),
    .Y(_0_)
  );
  tk_dff _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(state[0]),
    .RESET_B(rst_n)
  );
  tk_mux _3_ (
    .A0(state[0]),
    .A1(_0_),
    .S(sel),
    .X(state[1])
  );
  assign out = state[1];
endmodule
