// ------------------------------------------------------------------------------
// garbled.v  Gate netlist missing a comma between pins
// ------------------------------------------------------------------------------
module garbled(a, y);
  input a;
  output y;
  sky130_fd_sc_hd__buf_1 u_buf (
    .A(a) .X(y)
  );
endmodule
