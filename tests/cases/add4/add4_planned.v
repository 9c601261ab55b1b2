// add4 as planned for the block: a 4-bit ripple adder of re12 cells, before place and route
module add4 (a, b, ci, s, co);
  input [3:0] a;
  input [3:0] b;
  input ci;
  output [3:0] s;
  output co;

  wire [4:0] carry;
  wire co_bar;

  // carry in
  re12_clkbuf_8 carry_in_buffer (.A(ci), .X(carry[0]));

  // ripple chain
  re12_fa_1 bit0 (.A(a[0]), .B(b[0]), .CI(carry[0]), .COUT(carry[1]), .SUM(s[0]));
  re12_fa_1 bit1 (.A(a[1]), .B(b[1]), .CI(carry[1]), .COUT(carry[2]), .SUM(s[1]));
  re12_fa_1 bit2 (.A(a[2]), .B(b[2]), .CI(carry[2]), .COUT(carry[3]), .SUM(s[2]));
  re12_fa_1 bit3 (.A(a[3]), .B(b[3]), .CI(carry[3]), .COUT(carry[4]), .SUM(s[3]));

  // carry out
  re12_inv_1 carry_out_inverter0 (.A(carry[4]), .Y(co_bar));
  re12_inv_1 carry_out_inverter1 (.A(co_bar), .Y(co));
endmodule
