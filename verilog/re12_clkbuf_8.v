// re12_clkbuf_8: written by python3 -m rerow.views.verilog from lib/re12__tt_025C_1v80.lib; specify delays are cell_rise and cell_fall at index_1 = 0.0531329 ns and index_2 = 0.0060822 pF, the entry nearest 0.0531329 ns and 10 fF
`timescale 1ns / 1ps
// re12_clkbuf_8: X = A
module re12_clkbuf_8 (A, VGND, VNB, VPB, VPWR, X);
  input A;
  inout VGND, VNB, VPB, VPWR;
  output X;

  assign X = A;

  specify
    (A +=> X) = (0.080382, 0.0907091);
  endspecify
endmodule
