// add4 with every cell's power pins wired to the block's VPWR and VGND ports, an input for the power-pin checks
module add4 (a, b, ci, s, co, VPWR, VGND);
  input [3:0] a;
  input [3:0] b;
  input ci;
  output [3:0] s;
  output co;
  inout VPWR;
  inout VGND;

  wire [4:0] carry;
  wire co_bar;

  // carry in
  re12_clkbuf_8 carry_in_buffer (.A(ci), .X(carry[0]),
    .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));

  // ripple chain
  re12_fa_1 bit0 (.A(a[0]), .B(b[0]), .CI(carry[0]), .COUT(carry[1]), .SUM(s[0]),
    .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  re12_fa_1 bit1 (.A(a[1]), .B(b[1]), .CI(carry[1]), .COUT(carry[2]), .SUM(s[1]),
    .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  re12_fa_1 bit2 (.A(a[2]), .B(b[2]), .CI(carry[2]), .COUT(carry[3]), .SUM(s[2]),
    .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  re12_fa_1 bit3 (.A(a[3]), .B(b[3]), .CI(carry[3]), .COUT(carry[4]), .SUM(s[3]),
    .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));

  // carry out
  re12_inv_1 carry_out_inverter0 (.A(carry[4]), .Y(co_bar),
    .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  re12_inv_1 carry_out_inverter1 (.A(co_bar), .Y(co),
    .VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));

  // well ties
  re12_tap tap0 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
  re12_tap tap1 (.VGND(VGND), .VNB(VGND), .VPB(VPWR), .VPWR(VPWR));
endmodule
