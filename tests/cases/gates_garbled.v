/* Gate-level netlist cut short inside an instance */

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
  tk_inv _1_ (
    .A(clk),
    .Y(_0_
