// ixora__gdif1_1 functional model
`timescale 1ns / 1ps
`default_nettype none

module ixora__gdif1_1 (Y, A, B);
  output Y;
  input A, B;

  assign Y = !(!A & B);
endmodule

`default_nettype wire
