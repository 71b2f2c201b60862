// ------------------------------------------------------------------------------
// small.v  Gate netlist with a known SPICE conversion
// ------------------------------------------------------------------------------
module small_block(clk, rst_n, a, q, tie);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input a;
  wire a;
  output [1:0] q;
  wire [1:0] q;
  output tie;
  wire tie;
  wire \inv_out ;
  wire [1:0] stage;

  // Pins follow the Verilog order, which differs from the cell SPICE order
  (* keep = 1 *)
  sky130_fd_sc_hd__inv_1 u_inv (
    .Y(\inv_out ),
    .A(a)
  );
  sky130_fd_sc_hd__dfrtp_1 u_flop (
    .Q(stage[0]),
    .CLK(clk),
    .D(\inv_out ),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__mux2_1 u_mux (
    .X(q[1]),
    .A0(stage[0]),
    .A1(1'b1),
    .S(a)
  );
  /* LO is left open */
  sky130_fd_sc_hd__conb_1 u_tie (
    .HI(tie),
    .LO()
  );
  sky130_fd_sc_hd__buf_4 u_buf (
    .X(q[0]),
    .A(1'b0)
  );
endmodule
