// re12_fa_1: COUT = maj(A, B, CI), SUM = A ^ B ^ CI
module re12_fa_1 (A, B, CI, COUT, SUM, VGND, VNB, VPB, VPWR);
  input A, B, CI;
  output COUT, SUM;
  inout VGND, VNB, VPB, VPWR;

  assign COUT = (A & B) | (CI & (A | B));
  assign SUM = A ^ B ^ CI;
endmodule
