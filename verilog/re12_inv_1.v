// re12_inv_1: written by python3 -m rerow.views.verilog from lib/re12__tt_025C_1v80.lib; specify delays are cell_rise and cell_fall at index_1 = 0.0531329 ns and index_2 = 0.0094868 pF, the entry nearest 0.0531329 ns and 10 fF
`timescale 1ns / 1ps
// re12_inv_1: Y = !A
module re12_inv_1 (A, VGND, VNB, VPB, VPWR, Y);
  input A;
  inout VGND, VNB, VPB, VPWR;
  output Y;

  assign Y = ~A;

  specify
    (A -=> Y) = (0.0811824, 0.0463788);
  endspecify
endmodule
