// re12_tap: ties the n-well to VPWR and the substrate to VGND; no logic
module re12_tap (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
endmodule
