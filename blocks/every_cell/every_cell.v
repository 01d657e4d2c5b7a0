// Every row cell in a four-phase half adder, with the majority and the AND of three inputs

// Stage k runs on PC((k mod 4) + 1), so a value moves one stage per phase.
// The carry is formed twice, once as a AND b and once by pfal_mux2 as a OR b
// where a XOR b is 0 and as the first carry, which is then 0, where it is 1,
// so that pfal_mux2's select and both data pairs decide an output. The
// majority of a, b and c passes through pfal_or2 with the AND of all three,
// which it already holds, so that every cell of the library appears. a and b
// enter twice, so that no output drives more than two gate inputs and each
// load stays within the Liberty files' max_capacitance.
// route.tcl fixes each pfal_pcstrap instance at the start of a row, right of
// the row's pfal_endcap, so the netlist holds either none or exactly one for
// each of the block's three rows. The endcaps and spacers are placed there too.
module every_cell (a, a_n, b, b_n, c, c_n, sum, sum_n, carry, carry_n, major, major_n, all, all_n,
                   PC1, PC2, PC3, PC4, VSS);
  input a, a_n, b, b_n, c, c_n;
  output sum, sum_n, carry, carry_n, major, major_n, all, all_n;
  input PC1, PC2, PC3, PC4;
  inout VSS;

  wire a1, a1_n, b1, b1_n, c1, c1_n, a1x, a1x_n, b1x, b1x_n;
  wire major2, major2_n, all2, all2_n, major3, major3_n, all3, all3_n, major4, major4_n, all4, all4_n;
  wire carry2, carry2_n, sum2, sum2_n;
  wire either3, either3_n, sum3, sum3_n, carry3, carry3_n;
  wire both4, both4_n, sum4, sum4_n, carry4, carry4_n;

  // take the inputs on PC1
  pfal_buf stage0_a (.A(a), .A_N(a_n), .Y(a1), .Y_N(a1_n), .PC(PC1), .VSS(VSS));
  pfal_buf stage0_b (.A(b), .A_N(b_n), .Y(b1), .Y_N(b1_n), .PC(PC1), .VSS(VSS));
  pfal_buf stage0_c (.A(c), .A_N(c_n), .Y(c1), .Y_N(c1_n), .PC(PC1), .VSS(VSS));
  pfal_buf stage0_ax (.A(a), .A_N(a_n), .Y(a1x), .Y_N(a1x_n), .PC(PC1), .VSS(VSS));
  pfal_buf stage0_bx (.A(b), .A_N(b_n), .Y(b1x), .Y_N(b1x_n), .PC(PC1), .VSS(VSS));

  // add on PC2
  pfal_and2 stage1_carry (.A(a1), .A_N(a1_n), .B(b1), .B_N(b1_n), .Y(carry2), .Y_N(carry2_n), .PC(PC2), .VSS(VSS));
  pfal_xor2 stage1_sum (.A(a1), .A_N(a1_n), .B(b1), .B_N(b1_n), .Y(sum2), .Y_N(sum2_n), .PC(PC2), .VSS(VSS));
  pfal_maj3 stage1_major (.A(a1x), .A_N(a1x_n), .B(b1x), .B_N(b1x_n), .C(c1), .C_N(c1_n), .Y(major2), .Y_N(major2_n), .PC(PC2), .VSS(VSS));
  pfal_and3 stage1_all (.A(a1x), .A_N(a1x_n), .B(b1x), .B_N(b1x_n), .C(c1), .C_N(c1_n), .Y(all2), .Y_N(all2_n), .PC(PC2), .VSS(VSS));

  // form a OR b on PC3
  pfal_xor2 stage2_either (.A(sum2), .A_N(sum2_n), .B(carry2), .B_N(carry2_n), .Y(either3), .Y_N(either3_n), .PC(PC3), .VSS(VSS));
  pfal_buf stage2_sum (.A(sum2), .A_N(sum2_n), .Y(sum3), .Y_N(sum3_n), .PC(PC3), .VSS(VSS));
  pfal_buf stage2_carry (.A(carry2), .A_N(carry2_n), .Y(carry3), .Y_N(carry3_n), .PC(PC3), .VSS(VSS));
  pfal_or2 stage2_major (.A(major2), .A_N(major2_n), .B(all2), .B_N(all2_n), .Y(major3), .Y_N(major3_n), .PC(PC3), .VSS(VSS));
  pfal_buf stage2_all (.A(all2), .A_N(all2_n), .Y(all3), .Y_N(all3_n), .PC(PC3), .VSS(VSS));

  // form a AND b again on PC4
  pfal_mux2 stage3_both (.A(either3), .A_N(either3_n), .B(carry3), .B_N(carry3_n), .S(sum3), .S_N(sum3_n), .Y(both4), .Y_N(both4_n), .PC(PC4), .VSS(VSS));
  pfal_buf stage3_sum (.A(sum3), .A_N(sum3_n), .Y(sum4), .Y_N(sum4_n), .PC(PC4), .VSS(VSS));
  pfal_buf stage3_carry (.A(carry3), .A_N(carry3_n), .Y(carry4), .Y_N(carry4_n), .PC(PC4), .VSS(VSS));
  pfal_buf stage3_major (.A(major3), .A_N(major3_n), .Y(major4), .Y_N(major4_n), .PC(PC4), .VSS(VSS));
  pfal_buf stage3_all (.A(all3), .A_N(all3_n), .Y(all4), .Y_N(all4_n), .PC(PC4), .VSS(VSS));

  // give the results on PC1
  pfal_and2 stage4_carry (.A(both4), .A_N(both4_n), .B(carry4), .B_N(carry4_n), .Y(carry), .Y_N(carry_n), .PC(PC1), .VSS(VSS));
  pfal_buf stage4_sum (.A(sum4), .A_N(sum4_n), .Y(sum), .Y_N(sum_n), .PC(PC1), .VSS(VSS));
  pfal_buf stage4_major (.A(major4), .A_N(major4_n), .Y(major), .Y_N(major_n), .PC(PC1), .VSS(VSS));
  pfal_buf stage4_all (.A(all4), .A_N(all4_n), .Y(all), .Y_N(all_n), .PC(PC1), .VSS(VSS));

  // strap every row's power clocks at its start
  pfal_pcstrap strap0 (.PC1(PC1), .PC2(PC2), .PC3(PC3), .PC4(PC4), .VSS(VSS));
  pfal_pcstrap strap1 (.PC1(PC1), .PC2(PC2), .PC3(PC3), .PC4(PC4), .VSS(VSS));
  pfal_pcstrap strap2 (.PC1(PC1), .PC2(PC2), .PC3(PC3), .PC4(PC4), .VSS(VSS));
endmodule
