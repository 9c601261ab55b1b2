// re12_clkbuf_8: X = A
module re12_clkbuf_8 (A, VGND, VNB, VPB, VPWR, X);
  input A;
  inout VGND, VNB, VPB, VPWR;
  output X;

  assign X = A;
endmodule
