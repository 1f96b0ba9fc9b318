// ixora__dfxtp_1 functional model
`timescale 1ns / 1ps
`default_nettype none

module ixora__dfxtp_1 (Q, CLK, D);
  output Q;
  input CLK;
  input D;

  reg Q;

  always @(posedge CLK)
    Q <= D;
endmodule

`default_nettype wire
