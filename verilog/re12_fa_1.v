// re12_fa_1: written by python3 -m rerow.views.verilog from lib/re12__tt_025C_1v80.lib; specify delays are cell_rise and cell_fall at index_1 = 0.0531329 ns and index_2 = 0.0086603 pF, the entry nearest 0.0531329 ns and 10 fF
`timescale 1ns / 1ps
// re12_fa_1: COUT = maj(A, B, CI), SUM = A ^ B ^ CI
module re12_fa_1 (A, B, CI, COUT, SUM, VGND, VNB, VPB, VPWR);
  input A, B, CI;
  output COUT, SUM;
  inout VGND, VNB, VPB, VPWR;

  assign COUT = (A & B) | (CI & (A | B));
  assign SUM = A ^ B ^ CI;

  specify
    (A +=> COUT) = (0.1792009, 0.3532777);
    (B +=> COUT) = (0.1839272, 0.3605575);
    (CI +=> COUT) = (0.1753527, 0.2817625);
    (A => SUM) = (0.4859924, 0.3992793);
    (B => SUM) = (0.4958873, 0.4188291);
    (CI => SUM) = (0.4133378, 0.3936013);
  endspecify
endmodule
