//------------------------------------------------------------------------------
// cloq_trim_tb.sv   two-sided search, load and reset sequences
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module cloq_trim_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [4:0] load_code = 5'd0;
  logic       load_half = 1'b0;
  logic       code2;
  logic       sign;
  logic [4:0] trim;
  logic       half;
  logic       done;
  int         failures = 0;
  int         checks = 0;

  // ladder gain error and sign asymmetry of the macro under trim
  real gain = 1.0;
  real asymmetry = 0.0;
  real input_ua = 0.0;
  real gains [5] = '{1.0, 1.087, 0.893, 1.14, 0.86};
  real asyms [3] = '{0.0, 0.013, -0.017};
  int  sum;

  cloq_trim dut (.*);

  always #50 clk = ~clk;

  // threshold 4 against the magnitude that reaches the ladder
  function automatic real magnitude(real current_ua, real asym);
    return current_ua > 0 ? current_ua * (1.0 + asym / 2) : -current_ua * (1.0 - asym / 2);
  endfunction

  function automatic real threshold4(real g, logic [4:0] code, logic step);
    return 3.0 * g * (0.84 + 0.01 * code + 0.005 * step);
  endfunction

  always_comb begin
    sign  = input_ua > 0;
    code2 = magnitude(input_ua, asymmetry) >= threshold4(gain, trim, half);
  end

  // largest code that still reads above threshold 4
  function automatic int expected_code(real g, real asym, real current_ua);
    int best = 0;
    for (int code = 0; code < 32; code++)
      if (magnitude(current_ua, asym) >= threshold4(g, 5'(code), 1'b0)) best = code;
    return best;
  endfunction

  task automatic check(string what, logic condition);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s at %0t: trim=%0d half=%b done=%b", what, $time, trim, half, done);
    end
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_load(logic [4:0] code, logic step);
    load_code = code;
    load_half = step;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
  endtask

  // one search at current_ua; the input is applied 20 cycles before START
  task automatic run_search(real current_ua);
    input_ua = current_ua;
    repeat (20) @(negedge clk);
    pulse_start();
    check("HALF and DONE low during a search", half == 1'b0 && done == 1'b0);
    repeat (5 * 128 + 8) @(negedge clk);
  endtask

  // both searches in the given order, then the combined code
  task automatic calibrate(real g, real asym, bit positive_first);
    int code_first, code_second, total;
    real first_ua, second_ua;
    gain      = g;
    asymmetry = asym;
    first_ua  = positive_first ? 3.0 : -3.0;
    second_ua = -first_ua;
    code_first  = expected_code(g, asym, first_ua);
    code_second = expected_code(g, asym, second_ua);

    run_search(first_ua);
    check($sformatf("first code, gain %.3f asym %.3f", g, asym),
          trim == 5'(code_first) && half == 1'b0 && done == 1'b0);
    run_search(second_ua);
    total = code_first + code_second + 1;
    check($sformatf("combined code, gain %.3f asym %.3f order %0d (%0d, %0d)", g, asym, positive_first, code_first, code_second),
          trim == 5'(total / 2) && half == 1'(total % 2) && done == 1'b1);
    input_ua = 0.0;
  endtask

  initial begin
    repeat (3) @(negedge clk);
    check("reset values", trim == 5'd16 && half == 1'b0 && done == 1'b0);
    check("outputs known in reset", (^{trim, half, done}) !== 1'bx);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    // both orders over gain errors and asymmetries of both signs
    for (int g = 0; g < 5; g++) begin
      for (int a = 0; a < 3; a++) begin
        calibrate(gains[g], asyms[a], 1'b1);
        calibrate(gains[g], asyms[a], 1'b0);
      end
    end

    // the ends of the range: 0 and 31 on the two signs
    calibrate(0.95, 0.40, 1'b1);
    check("rails combine to 16 with HALF", trim == 5'd16 && half == 1'b0);

    // a second START on the same sign replaces that sign's code
    gain = 1.0; asymmetry = 0.0;
    run_search(3.0);
    gain = 1.05;
    run_search(3.0);
    check("second search on one sign leaves DONE low", done == 1'b0 && trim == 5'(expected_code(1.05, 0.0, 3.0)));
    run_search(-3.0);
    sum = 2 * expected_code(1.05, 0.0, 3.0) + 1;
    check("the later code of the repeated sign is used", trim == 5'(sum / 2) && half == 1'(sum % 2) && done == 1'b1);

    // LOAD during the first search
    input_ua = 3.0;
    pulse_start();
    repeat (300) @(negedge clk);
    pulse_load(5'd7, 1'b1);
    check("load during the first search", trim == 5'd7 && half == 1'b1 && done == 1'b1);
    repeat (700) @(negedge clk);
    check("load holds after the search time", trim == 5'd7 && half == 1'b1 && done == 1'b1);

    // LOAD during the second search
    gain = 1.0;
    run_search(3.0);
    input_ua = -3.0;
    pulse_start();
    repeat (450) @(negedge clk);
    pulse_load(5'd12, 1'b0);
    check("load during the second search", trim == 5'd12 && half == 1'b0 && done == 1'b1);
    repeat (700) @(negedge clk);
    check("second load holds", trim == 5'd12 && half == 1'b0 && done == 1'b1);

    // START after LOAD: DONE falls for the search, and the old codes are gone
    pulse_start();
    check("DONE low during a search after LOAD", done == 1'b0 && half == 1'b0);
    repeat (5 * 128 + 8) @(negedge clk);
    check("one search after LOAD leaves DONE low", done == 1'b0);

    // LOAD has priority over START
    load_code = 5'd21;
    load_half = 1'b1;
    @(negedge clk) begin load = 1'b1; start = 1'b1; end
    @(negedge clk) begin load = 1'b0; start = 1'b0; end
    check("load over start", trim == 5'd21 && half == 1'b1 && done == 1'b1);

    // reset returns to mid-scale and forgets both codes
    @(negedge clk) rst_n = 1'b0;
    #1 check("reset again", trim == 5'd16 && half == 1'b0 && done == 1'b0);
    check("outputs known after reset", (^{trim, half, done}) !== 1'bx);
    @(negedge clk) rst_n = 1'b1;
    run_search(-3.0);
    check("one search after reset leaves DONE low", done == 1'b0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
