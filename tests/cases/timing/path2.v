// Two-cell carry path for the block timing tests, written by hand
module path2 (ci, co);
  input ci;
  output co;
  wire ci_buffered;

  re12_clkbuf_8 carry_buffer (.A(ci), .X(ci_buffered));
  re12_inv_1 carry_out (.A(ci_buffered), .Y(co));
endmodule
