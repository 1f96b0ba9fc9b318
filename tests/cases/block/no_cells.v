// Case: a module with no cell; fails
module ixora_block (clk, y);
  input clk;
  output y;
  assign y = clk;
endmodule
