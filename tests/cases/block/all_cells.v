// Case: every row cell, buffers, a tie and a tap; passes
module ixora_block (clk, a, y);
  input clk;
  input a;
  output y;
  wire n1, n2, n3, n4, n5, n6, n7, lo;

  ixora__dfxtp_1 \a_q$_DFF_P_ (.CLK(clk), .D(a), .Q(n1));
  sky130_fd_sc_hd__buf_4 input1 (.A(n1), .X(n2));
  sky130_fd_sc_hd__clkbuf_2 clkbuf_0_clk (.A(clk), .X(n7));
  sky130_fd_sc_hd__conb_1 tie (.LO(lo));
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
  ixora__inv_1 u_inv (.A(n2), .Y(n3));
  ixora__buf_1 u_buf (.A(n3), .X(n4));
  ixora__nand2_1 u_nand2 (.A(n3), .B(n4), .Y(n5));
  ixora__nor2_1 u_nor2 (.A(n3), .B(lo), .Y(n6));
  ixora__a21oi_1 u_a21oi (.A1(n5), .A2(n6), .B1(n4), .Y(n1));
  ixora__gdif1_1 u_gdif1 (.A(n5), .B(n3), .Y(y));
endmodule
