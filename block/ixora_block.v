// ixora row-cell block: registered 4-bit adder, parity tree and one instance of each row cell
`default_nettype none

module ixora_block (
  input  wire       clk,
  input  wire [3:0] a,
  input  wire [3:0] b,
  input  wire       cin,
  output reg  [3:0] sum,
  output reg        cout,
  output reg        parity,
  output reg        mix
);

  // input registers
  reg [3:0] a_q;
  reg [3:0] b_q;
  reg       cin_q;

  always @(posedge clk) begin
    a_q   <= a;
    b_q   <= b;
    cin_q <= cin;
  end

  // logic that synthesis maps onto the row cells
  wire [4:0] total = a_q + b_q + cin_q;
  wire       odd   = ^{a_q, b_q, cin_q};

  // one structural instance of each row cell
  wire inv_y;
  wire nand2_y;
  wire nor2_y;
  wire a21oi_y;
  wire gdif1_y;
  wire buf_x;

  ixora__inv_1   u_inv   (.A(a_q[0]), .Y(inv_y));
  ixora__nand2_1 u_nand2 (.A(a_q[1]), .B(b_q[1]), .Y(nand2_y));
  ixora__nor2_1  u_nor2  (.A(a_q[2]), .B(b_q[2]), .Y(nor2_y));
  ixora__a21oi_1 u_a21oi (.A1(nand2_y), .A2(nor2_y), .B1(b_q[3]), .Y(a21oi_y));

  // gdif1's B drives a source, so a strong static output drives it
  ixora__gdif1_1 u_gdif1 (.A(a21oi_y), .B(inv_y), .Y(gdif1_y));
  ixora__buf_1   u_buf   (.A(gdif1_y), .X(buf_x));

  // output registers
  always @(posedge clk) begin
    sum    <= total[3:0];
    cout   <= total[4];
    parity <= odd;
    mix    <= buf_x;
  end

endmodule

`default_nettype wire
