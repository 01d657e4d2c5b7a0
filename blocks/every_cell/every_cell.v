// Every row cell in a four-phase half adder

// Stage k runs on PC((k mod 4) + 1), so a value moves one stage per phase.
// The carry is formed twice, once as a AND b and once as (a XOR b) XOR (a OR b),
// so that pfal_xor2 and pfal_and2 both appear in more than one stage.
// route.tcl fixes each pfal_pcstrap instance at the start of a row, so the
// netlist holds either none or exactly one for each of the block's three rows.
module every_cell (a, a_n, b, b_n, sum, sum_n, carry, carry_n, PC1, PC2, PC3, PC4, VSS);
  input a, a_n, b, b_n;
  output sum, sum_n, carry, carry_n;
  input PC1, PC2, PC3, PC4;
  inout VSS;

  wire a1, a1_n, b1, b1_n;
  wire carry2, carry2_n, sum2, sum2_n;
  wire either3, either3_n, sum3, sum3_n, carry3, carry3_n;
  wire both4, both4_n, sum4, sum4_n, carry4, carry4_n;

  // take the inputs on PC1
  pfal_buf stage0_a (.A(a), .A_N(a_n), .Y(a1), .Y_N(a1_n), .PC(PC1), .VSS(VSS));
  pfal_buf stage0_b (.A(b), .A_N(b_n), .Y(b1), .Y_N(b1_n), .PC(PC1), .VSS(VSS));

  // add on PC2
  pfal_and2 stage1_carry (.A(a1), .A_N(a1_n), .B(b1), .B_N(b1_n), .Y(carry2), .Y_N(carry2_n), .PC(PC2), .VSS(VSS));
  pfal_xor2 stage1_sum (.A(a1), .A_N(a1_n), .B(b1), .B_N(b1_n), .Y(sum2), .Y_N(sum2_n), .PC(PC2), .VSS(VSS));

  // form a OR b on PC3
  pfal_xor2 stage2_either (.A(sum2), .A_N(sum2_n), .B(carry2), .B_N(carry2_n), .Y(either3), .Y_N(either3_n), .PC(PC3), .VSS(VSS));
  pfal_buf stage2_sum (.A(sum2), .A_N(sum2_n), .Y(sum3), .Y_N(sum3_n), .PC(PC3), .VSS(VSS));
  pfal_buf stage2_carry (.A(carry2), .A_N(carry2_n), .Y(carry3), .Y_N(carry3_n), .PC(PC3), .VSS(VSS));

  // form a AND b again on PC4
  pfal_xor2 stage3_both (.A(sum3), .A_N(sum3_n), .B(either3), .B_N(either3_n), .Y(both4), .Y_N(both4_n), .PC(PC4), .VSS(VSS));
  pfal_buf stage3_sum (.A(sum3), .A_N(sum3_n), .Y(sum4), .Y_N(sum4_n), .PC(PC4), .VSS(VSS));
  pfal_buf stage3_carry (.A(carry3), .A_N(carry3_n), .Y(carry4), .Y_N(carry4_n), .PC(PC4), .VSS(VSS));

  // give the results on PC1
  pfal_and2 stage4_carry (.A(both4), .A_N(both4_n), .B(carry4), .B_N(carry4_n), .Y(carry), .Y_N(carry_n), .PC(PC1), .VSS(VSS));
  pfal_buf stage4_sum (.A(sum4), .A_N(sum4_n), .Y(sum), .Y_N(sum_n), .PC(PC1), .VSS(VSS));

  // strap every row's power clocks at its start
  pfal_pcstrap strap0 (.PC1(PC1), .PC2(PC2), .PC3(PC3), .PC4(PC4), .VSS(VSS));
  pfal_pcstrap strap1 (.PC1(PC1), .PC2(PC2), .PC3(PC3), .PC4(PC4), .VSS(VSS));
  pfal_pcstrap strap2 (.PC1(PC1), .PC2(PC2), .PC3(PC3), .PC4(PC4), .VSS(VSS));
endmodule
