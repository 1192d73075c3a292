/* Gate-level netlist with a cell that the kit does not have */

module small(clk, out);
  input clk;
  wire clk;
  output out;
  wire out;
  tk_nor2 _1_ (
    .A(clk),
    .B(clk),
    .Y(out)
  );
endmodule
