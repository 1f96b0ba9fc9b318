// ixora__inv_1 functional model
`timescale 1ns / 1ps
`default_nettype none

module ixora__inv_1 (Y, A);
  output Y;
  input A;

  assign Y = !A;
endmodule

`default_nettype wire
