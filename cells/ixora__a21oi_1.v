// ixora__a21oi_1 functional model
`timescale 1ns / 1ps
`default_nettype none

module ixora__a21oi_1 (Y, A1, A2, B1);
  output Y;
  input A1, A2, B1;

  assign Y = !((A1 & A2) | B1);
endmodule

`default_nettype wire
