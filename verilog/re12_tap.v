// re12_tap: written by python3 -m rerow.views.verilog from lib/re12__tt_025C_1v80.lib; no specify block, the cell has no timing arcs
`timescale 1ns / 1ps
// re12_tap: ties the n-well to VPWR and the substrate to VGND; no logic
module re12_tap (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
endmodule
