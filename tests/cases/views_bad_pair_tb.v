// Rail pairs of pfal_and2 at the rising PC
`timescale 1ns / 1ps

module views_bad_pair_tb;
  reg A = 1'b0, A_N = 1'b0, B = 1'b0, B_N = 1'b0, PC = 1'b0;
  wire Y, Y_N;
  supply0 VSS;
  integer checks = 0, failures = 0;

  pfal_and2 dut (.A(A), .A_N(A_N), .B(B), .B_N(B_N), .Y(Y), .Y_N(Y_N), .PC(PC), .VSS(VSS));

  task automatic judge(input string name, input string when, input [1:0] wanted);
    begin
      checks = checks + 1;
      if ({Y, Y_N} !== wanted) begin
        failures = failures + 1;
        $display("FAIL %0s %0s: Y Y_N = %b%b, expected %b", name, when, Y, Y_N, wanted);
      end else
        $display("  %0s %0s: Y Y_N = %b%b", name, when, Y, Y_N);
    end
  endtask

  // Drive the rails, raise PC, drop the rails during the hold as the previous stage does, then
  // lower PC. The outputs must keep what the rising PC judged until PC falls.
  task automatic cycle(input string name, input [3:0] rails, input [1:0] wanted);
    begin
      {A, A_N, B, B_N} = rails;
      #5 PC = 1'b1;
      #5 judge(name, "after PC rises", wanted);
      #5 {A, A_N, B, B_N} = 4'b0000;
      #5 judge(name, "with the rails at 0", wanted);
      #5 PC = 1'b0;
      #5 judge(name, "after PC falls", 2'b00);
      #5;
    end
  endtask

  initial begin
    // give the function on complementary pairs
    cycle("A 0 B 0", 4'b0101, 2'b01);
    cycle("A 0 B 1", 4'b0110, 2'b01);
    cycle("A 1 B 0", 4'b1001, 2'b01);
    cycle("A 1 B 1", 4'b1010, 2'b10);

    // give X on both outputs for a pair that is not complementary
    cycle("A 0 A_N 0, B 1", 4'b0010, 2'bxx);
    cycle("A 1 A_N 1, B 1", 4'b1110, 2'bxx);
    cycle("A 1, B 0 B_N 0", 4'b1000, 2'bxx);

    // recover on the next good cycle
    cycle("A 1 B 1 again", 4'b1010, 2'b10);

    if (failures != 0)
      $fatal(1, "FAIL %0d of %0d checks", failures, checks);
    $display("PASS %0d checks", checks);
    $finish(0);
  end
endmodule
