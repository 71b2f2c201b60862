// ------------------------------------------------------------------------------
// unknown_pin.v  Gate netlist using a pin the cell lacks
// ------------------------------------------------------------------------------
module unknown_pin(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__buf_1 u_buf (
    .A(a),
    .Z(y)
  );
endmodule
