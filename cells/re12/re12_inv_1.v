// re12_inv_1: Y = !A
module re12_inv_1 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  inout VGND, VNB, VPB, VPWR;
  output Y;

  assign Y = ~A;
endmodule
