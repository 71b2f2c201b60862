// ------------------------------------------------------------------------------
// inverter.v  Gate netlist of a single inverter
// ------------------------------------------------------------------------------
module inverter(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__inv_1 u_inv (
    .A(a),
    .Y(y)
  );
endmodule
