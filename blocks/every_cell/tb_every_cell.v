// Random words through every_cell
`timescale 1ns / 1ps

module tb_every_cell;
  localparam QUARTER = 10;
  localparam PERIOD = 4 * QUARTER;
  localparam WORDS = 64;
  localparam SEED = 1409;

  // Stages 0 to 4 run on PC1, PC2, PC3, PC4 and PC1 again, so a result leaves stage 4 one period
  // after its word entered stage 0.
  localparam LATENCY = PERIOD;

  reg PC1 = 1'b0, PC2 = 1'b0, PC3 = 1'b0, PC4 = 1'b0;
  reg a = 1'b0, a_n = 1'b0, b = 1'b0, b_n = 1'b0, c = 1'b0, c_n = 1'b0;
  wire sum, sum_n, carry, carry_n, major, major_n, all, all_n;
  supply0 VSS;

  reg [WORDS-1:0] a_words, b_words, c_words;
  integer seed = SEED;
  integer sum_checks = 0, carry_checks = 0, major_checks = 0, all_checks = 0, window_checks = 0, rest_checks = 0;
  integer failures = 0;
  reg window = 1'b0;
  reg window_clean;

  every_cell dut (.a(a), .a_n(a_n), .b(b), .b_n(b_n), .c(c), .c_n(c_n), .sum(sum), .sum_n(sum_n), .carry(carry),
                  .carry_n(carry_n), .major(major), .major_n(major_n), .all(all), .all_n(all_n),
                  .PC1(PC1), .PC2(PC2), .PC3(PC3), .PC4(PC4), .VSS(VSS));

  function automatic majority(input a_bit, input b_bit, input c_bit);
    majority = (a_bit & b_bit) | (b_bit & c_bit) | (a_bit & c_bit);
  endfunction

  task automatic fail(input string what, input integer word);
    begin
      failures = failures + 1;
      $display("FAIL %0s of word %0d at %t: sum %b%b carry %b%b major %b%b all %b%b",
               what, word, $time, sum, sum_n, carry, carry_n, major, major_n, all, all_n);
    end
  endtask

  // draw the words and count each input pattern
  initial begin
    integer patterns[0:7];

    $display("every_cell: %0d words, seed %0d, quarter %0d ns, latency %0d ns", WORDS, SEED, QUARTER, LATENCY);
    for (int p = 0; p < 8; p = p + 1)
      patterns[p] = 0;
    for (int w = 0; w < WORDS; w = w + 1) begin
      a_words[w] = $random(seed);
      b_words[w] = $random(seed);
      c_words[w] = $random(seed);
      patterns[{a_words[w], b_words[w], c_words[w]}] = patterns[{a_words[w], b_words[w], c_words[w]}] + 1;
    end
    for (int p = 0; p < 8; p = p + 1)
      $display("words with a b c = %03b: %0d", p[2:0], patterns[p]);
  end

  // Run each power clock a quarter behind the one before. Until the first word reaches a stage it
  // takes 0 and 0 and puts out X, so only the windows of the words are checked.
  initial forever begin PC1 = 1'b1; #(2 * QUARTER); PC1 = 1'b0; #(2 * QUARTER); end
  initial begin #(QUARTER); forever begin PC2 = 1'b1; #(2 * QUARTER); PC2 = 1'b0; #(2 * QUARTER); end end
  initial begin #(2 * QUARTER); forever begin PC3 = 1'b1; #(2 * QUARTER); PC3 = 1'b0; #(2 * QUARTER); end end
  initial begin #(3 * QUARTER); forever begin PC4 = 1'b1; #(2 * QUARTER); PC4 = 1'b0; #(2 * QUARTER); end end

  // drive each word as a PC4 stage would, valid across the next rising PC1
  initial begin
    #(3 * QUARTER);
    for (int w = 0; w < WORDS; w = w + 1) begin
      {a, a_n} = {a_words[w], ~a_words[w]};
      {b, b_n} = {b_words[w], ~b_words[w]};
      {c, c_n} = {c_words[w], ~c_words[w]};
      #(2 * QUARTER);
      {a, a_n, b, b_n, c, c_n} = 6'b000000;
      #(2 * QUARTER);
    end
  end

  // watch for X while a result is on the outputs
  always @(sum or sum_n or carry or carry_n or major or major_n or all or all_n or window)
    if (window && ^{sum, sum_n, carry, carry_n, major, major_n, all, all_n} === 1'bx)
      window_clean = 1'b0;

  // check each result while PC1 is high and the rest while it is low
  initial begin
    time entry, rise;

    $timeformat(-9, 1, " ns", 0);
    for (int w = 0; w < WORDS; w = w + 1) begin
      entry = (w + 1) * PERIOD;
      rise = entry + LATENCY;

      // sample the pairs three times in the window
      #(rise + QUARTER / 4 - $time);
      window_clean = 1'b1;
      window = 1'b1;
      for (int sample = 1; sample <= 3; sample = sample + 1) begin
        #(rise + sample * QUARTER / 2 - $time);
        if ({sum, sum_n} !== {a_words[w] ^ b_words[w], ~(a_words[w] ^ b_words[w])})
          fail("sum", w);
        sum_checks = sum_checks + 1;
        if ({carry, carry_n} !== {a_words[w] & b_words[w], ~(a_words[w] & b_words[w])})
          fail("carry", w);
        carry_checks = carry_checks + 1;
        if ({major, major_n} !== {majority(a_words[w], b_words[w], c_words[w]),
                                  ~majority(a_words[w], b_words[w], c_words[w])})
          fail("major", w);
        major_checks = major_checks + 1;
        if ({all, all_n} !== {a_words[w] & b_words[w] & c_words[w], ~(a_words[w] & b_words[w] & c_words[w])})
          fail("all", w);
        all_checks = all_checks + 1;
      end

      // close the window before PC1 falls
      #(rise + 2 * QUARTER - QUARTER / 4 - $time);
      window = 1'b0;
      if (!window_clean)
        fail("X in the window", w);
      window_checks = window_checks + 1;

      // expect both pairs at 0 in the wait
      #(rise + 3 * QUARTER + QUARTER / 2 - $time);
      if ({sum, sum_n, carry, carry_n, major, major_n, all, all_n} !== 8'b00000000)
        fail("rest", w);
      rest_checks = rest_checks + 1;
    end

    // report the counts
    $display("sum checks %0d", sum_checks);
    $display("carry checks %0d", carry_checks);
    $display("major checks %0d", major_checks);
    $display("all checks %0d", all_checks);
    $display("windows free of X %0d", window_checks);
    $display("rest checks %0d", rest_checks);
    if (failures != 0)
      $fatal(1, "FAIL %0d of %0d checks", failures,
             sum_checks + carry_checks + major_checks + all_checks + window_checks + rest_checks);
    $display("PASS %0d checks", sum_checks + carry_checks + major_checks + all_checks + window_checks + rest_checks);
    $finish(0);
  end
endmodule
