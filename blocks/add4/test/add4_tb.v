// Exhaustive testbench of add4: every a, b and ci against a + b + ci
`timescale 1ns / 1ps
module add4_tb;
  // The longest path has seven cells (carry-in buffer, four adders, two inverters) and no specify
  // delay in our models reaches 0.5 ns, so the outputs settle within 3.5 ns of a new vector. We
  // wait 10 ns, and a vector whose outputs still move in the second half of the wait fails.
  localparam real SETTLE = 10.0;
  localparam integer VECTORS = 512;
  localparam integer SHOWN = 20;

  reg [3:0] a, b;
  reg ci;
  wire [3:0] s;
  wire co;

  integer vector;
  integer checked = 0;
  integer failed = 0;
  integer power_wrong = 0;
  realtime applied = 0.0;
  realtime last_change = 0.0;

  // device under test and its power ties, written by the runner
  `include "add4_dut.vh"

  always @(s or co) last_change = $realtime;

  task check_power(input [8*64-1:0] pin, input value, input expected);
    if (value !== expected) begin
      power_wrong = power_wrong + 1;
      $display("add4_tb: FAIL power pin %0s is %b, expected %b", pin, value, expected);
    end
  endtask

  task check_vector;
    reg [4:0] expected;
    reg [8*32-1:0] reason;
    begin
      expected = a + b + ci;
      reason = "";
      if (^{co, s} === 1'bx)
        reason = "X or Z on an output";
      else if ({co, s} !== expected)
        reason = "wrong sum";
      else if (last_change - applied > SETTLE / 2)
        reason = "output still moving";
      checked = checked + 1;
      if (reason != "") begin
        failed = failed + 1;
        if (failed <= SHOWN)
          $display("add4_tb: FAIL a=%h b=%h ci=%b gives co=%b s=%b, expected co=%b s=%b (%0s)",
                   a, b, ci, co, s, expected[4], expected[3:0], reason);
      end
    end
  endtask

  initial begin
    tie_power;
    #1;
    check_power_pins;

    for (vector = 0; vector < VECTORS; vector = vector + 1) begin
      {ci, b, a} = vector;
      applied = $realtime;
      #SETTLE;
      check_vector;
    end

    check_power_pins;
    $display("add4_tb: checked %0d vectors, %0d failed, %0d power pins wrong", checked, failed, power_wrong);
    $finish;
  end
endmodule
