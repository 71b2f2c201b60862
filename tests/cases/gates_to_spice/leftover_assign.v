// ------------------------------------------------------------------------------
// leftover_assign.v  Gate netlist with an unmapped assign
// ------------------------------------------------------------------------------
module leftover_assign(a, y);
  input a;
  output y;
  assign y = a;
endmodule
