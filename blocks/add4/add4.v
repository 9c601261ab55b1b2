// add4: 4-bit ripple adder of re12_fa_1, s + 16 co = a + b + ci. Carry in enters through
// re12_clkbuf_8 and carry out leaves through two re12_inv_1 in series.
module add4 (a, b, ci, s, co);
  input [3:0] a;
  input [3:0] b;
  input ci;
  output [3:0] s;
  output co;

  wire carry_in;
  wire [3:0] carry;
  wire carry_bar;

  re12_clkbuf_8 carry_in_buffer (.A(ci), .X(carry_in));

  re12_fa_1 bit0 (.A(a[0]), .B(b[0]), .CI(carry_in), .COUT(carry[0]), .SUM(s[0]));
  re12_fa_1 bit1 (.A(a[1]), .B(b[1]), .CI(carry[0]), .COUT(carry[1]), .SUM(s[1]));
  re12_fa_1 bit2 (.A(a[2]), .B(b[2]), .CI(carry[1]), .COUT(carry[2]), .SUM(s[2]));
  re12_fa_1 bit3 (.A(a[3]), .B(b[3]), .CI(carry[2]), .COUT(carry[3]), .SUM(s[3]));

  re12_inv_1 carry_out_first (.A(carry[3]), .Y(carry_bar));
  re12_inv_1 carry_out_second (.A(carry_bar), .Y(co));
endmodule
