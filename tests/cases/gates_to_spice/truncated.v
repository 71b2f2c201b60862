// ------------------------------------------------------------------------------
// truncated.v  Gate netlist cut off inside an instance
// ------------------------------------------------------------------------------
module truncated(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__buf_1 u_buf (
    .A(a),
