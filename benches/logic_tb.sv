//------------------------------------------------------------------------------
// logic_tb.sv   trim search around the model, and its reset test
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'bx;
  logic       load = 1'bx;
  logic [4:0] load_code = 5'bx;
  logic       load_half = 1'bx;
  logic [4:0] trim;
  logic       half;
  logic       done;
  logic       sign;
  logic [2:0] code;
  real        iin = 0.0;
  int         failures = 0;
  int         checks = 0;
  int         unknown = 0;
  int         checkpoints = 0;

  // The macro's model in the loop, and a second copy that the bench steps
  // by hand to find the code each search must reach.
  cloq_model  model (.iin(iin), .trim(trim), .half(half), .sign(sign), .code(code));
  cloq_trim   dut (.clk, .rst_n, .start, .load, .load_code, .load_half,
                   .code2(code[2]), .sign, .trim, .half, .done);

  real        probe_iin = 0.0;
  logic [4:0] probe_trim = 5'd16;
  logic       probe_sign;
  logic [2:0] probe_code;
  cloq_model  reference (.iin(probe_iin), .trim(probe_trim), .half(1'b0),
                         .sign(probe_sign), .code(probe_code));

  always #50 clk = ~clk;

  //============================================================================
  // Ladder gain and sign asymmetry
  //============================================================================
  // A ladder gain error scales every branch; an asymmetry a sets the
  // conveyor's gains to 1 + a/2 and 1 - a/2 of their nominal values.

  real dac_gain_nominal, dac_offset_nominal, gain_pos_nominal, gain_neg_nominal;

  initial begin
    #0.5;
    dac_gain_nominal   = model.dac_gain;
    dac_offset_nominal = model.dac_offset;
    gain_pos_nominal   = model.gain_pos;
    gain_neg_nominal   = model.gain_neg;
  end

  task automatic set_macro(input real ladder_error, input real asymmetry);
    model.dac_gain       = dac_gain_nominal * (1.0 + ladder_error);
    model.dac_offset     = dac_offset_nominal * (1.0 + ladder_error);
    model.gain_pos       = gain_pos_nominal * (1.0 + asymmetry / 2);
    model.gain_neg       = gain_neg_nominal * (1.0 - asymmetry / 2);
    reference.dac_gain   = model.dac_gain;
    reference.dac_offset = model.dac_offset;
    reference.gain_pos   = model.gain_pos;
    reference.gain_neg   = model.gain_neg;
    -> model.retuned;
    -> reference.retuned;
  endtask

  // largest code at which the input still reads threshold 4 or more
  task automatic expected_code(input real current, output int best);
    best = 0;
    probe_iin = current;
    for (int trial = 0; trial < 32; trial++) begin
      probe_trim = 5'(trial);
      #0.001;
      if (probe_code[2]) best = trial;
    end
  endtask

  // ladder error at which sign s reads threshold 4 exactly at code c
  function automatic real boundary(int c, real asymmetry, real direction);
    real gain = direction > 0 ? 1.0 + asymmetry / 2 : 1.0 - asymmetry / 2;
    return gain / (0.840 + 0.01 * c) - 1.0;
  endfunction

  //============================================================================
  // Sequences
  //============================================================================

  task automatic check(input string what, input logic condition, input string expected);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s at %0t: expected %s, saw trim=%0d half=%b done=%b",
               what, $time, expected, trim, half, done);
    end
  endtask

  // count of output bits that are X or Z
  task automatic checkpoint(input string what);
    int count = 0;
    logic [6:0] outputs = {trim, half, done};
    foreach (outputs[i])
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) count++;
    checkpoints++;
    unknown += count;
    if (count != 0)
      $display("UNKNOWN %s at %0t: expected every output 0 or 1, saw trim=%b half=%b done=%b",
               what, $time, trim, half, done);
  endtask

  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
  endtask

  task automatic pulse_load(input logic [4:0] value, input logic step);
    load_code = value;
    load_half = step;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
  endtask

  // one search at current; the input is applied 20 cycles before START
  task automatic run_search(input real current);
    iin = current;
    repeat (20) @(negedge clk);
    pulse_start();
    check("HALF and DONE low during a search", half == 1'b0 && done == 1'b0, "half=0 done=0");
    repeat (5 * 128 + 8) @(negedge clk);
  endtask

  // both searches in the given order, then the combined code
  task automatic calibrate(input real ladder_error, input real asymmetry, input bit positive_first);
    int    first, second, total;
    real   first_input;
    string label;

    set_macro(ladder_error, asymmetry);
    first_input = positive_first ? 3.0e-6 : -3.0e-6;
    expected_code(first_input, first);
    expected_code(-first_input, second);
    label = $sformatf("ladder %+.4f%% asymmetry %+.2f%% %s first",
                      ladder_error * 100, asymmetry * 100, positive_first ? "positive" : "negative");

    run_search(first_input);
    check({"first code, ", label}, trim == 5'(first) && half == 1'b0 && done == 1'b0,
          $sformatf("trim=%0d half=0 done=0", first));
    run_search(-first_input);
    total = first + second + 1;
    check({"combined code, ", label},
          trim == 5'(total / 2) && half == 1'(total % 2) && done == 1'b1,
          $sformatf("trim=%0d half=%0d done=1", total / 2, total % 2));
    checkpoint({"calibration, ", label});
    iin = 0.0;
  endtask

  real asymmetries [3] = '{0.0, 0.013, -0.017};

  initial begin
    int  sum, value;
    real crossing;

    // Reset falls at time zero, an edge that the asynchronous reset needs,
    // with every other input unknown.
    rst_n = 1'b0;
    #1 checkpoint("reset asserted at time zero");
    repeat (3) @(negedge clk);
    checkpoint("reset held with unknown inputs");
    check("reset values", trim == 5'd16 && half == 1'b0 && done == 1'b0, "trim=16 half=0 done=0");
    start     = 1'b0;
    load      = 1'b0;
    load_code = 5'd0;
    load_half = 1'b0;
    rst_n     = 1'b1;
    repeat (2) @(negedge clk);
    checkpoint("reset released");

    // both sides of every code boundary within a ladder error of 14%, on
    // either sign, in both search orders
    foreach (asymmetries[a]) begin
      for (int direction = 1; direction >= -1; direction -= 2) begin
        if (asymmetries[a] == 0.0 && direction < 0) continue;
        for (int c = 1; c < 32; c++) begin
          crossing = boundary(c, asymmetries[a], direction);
          if (crossing < -0.14 || crossing > 0.14) continue;
          for (int side = -1; side <= 1; side += 2) begin
            calibrate((1.0 + crossing) * (1.0 + side * 1e-4) - 1.0, asymmetries[a], 1'b1);
            calibrate((1.0 + crossing) * (1.0 + side * 1e-4) - 1.0, asymmetries[a], 1'b0);
          end
        end
      end
    end

    // the ends of the range, and the rails of the code on the two signs
    calibrate(-0.14, 0.0, 1'b1);
    calibrate(0.14, 0.0, 1'b0);
    calibrate(-0.05, 0.40, 1'b1);
    check("rails combine to 16 with HALF clear", trim == 5'd16 && half == 1'b0, "trim=16 half=0");

    // a second START on the same sign replaces that sign's code
    set_macro(0.0, 0.0);
    run_search(3.0e-6);
    set_macro(0.05, 0.0);
    run_search(3.0e-6);
    expected_code(3.0e-6, value);
    check("second search on one sign leaves DONE low", done == 1'b0 && trim == 5'(value),
          $sformatf("trim=%0d done=0", value));
    run_search(-3.0e-6);
    sum = 2 * value + 1;
    check("the later code of the repeated sign is used",
          trim == 5'(sum / 2) && half == 1'(sum % 2) && done == 1'b1,
          $sformatf("trim=%0d half=%0d done=1", sum / 2, sum % 2));
    checkpoint("repeated sign");

    // LOAD during the first search
    iin = 3.0e-6;
    pulse_start();
    repeat (300) @(negedge clk);
    pulse_load(5'd7, 1'b1);
    check("load during the first search", trim == 5'd7 && half == 1'b1 && done == 1'b1, "trim=7 half=1 done=1");
    repeat (700) @(negedge clk);
    check("load holds after the search time", trim == 5'd7 && half == 1'b1 && done == 1'b1, "trim=7 half=1 done=1");
    checkpoint("load during the first search");

    // LOAD during the second search
    set_macro(0.0, 0.0);
    run_search(3.0e-6);
    iin = -3.0e-6;
    pulse_start();
    repeat (450) @(negedge clk);
    pulse_load(5'd12, 1'b0);
    check("load during the second search", trim == 5'd12 && half == 1'b0 && done == 1'b1, "trim=12 half=0 done=1");
    repeat (700) @(negedge clk);
    check("second load holds", trim == 5'd12 && half == 1'b0 && done == 1'b1, "trim=12 half=0 done=1");
    checkpoint("load during the second search");

    // START after LOAD: DONE falls for the search, and the old codes are gone
    pulse_start();
    check("DONE low during a search after LOAD", done == 1'b0 && half == 1'b0, "half=0 done=0");
    repeat (5 * 128 + 8) @(negedge clk);
    check("one search after LOAD leaves DONE low", done == 1'b0, "done=0");
    checkpoint("start after load");

    // LOAD has priority over START
    load_code = 5'd21;
    load_half = 1'b1;
    @(negedge clk) begin load = 1'b1; start = 1'b1; end
    @(negedge clk) begin load = 1'b0; start = 1'b0; end
    check("load over start", trim == 5'd21 && half == 1'b1 && done == 1'b1, "trim=21 half=1 done=1");
    checkpoint("load over start");

    // reset returns to mid-scale and forgets both codes
    @(negedge clk) rst_n = 1'b0;
    #1 check("reset again", trim == 5'd16 && half == 1'b0 && done == 1'b0, "trim=16 half=0 done=0");
    checkpoint("reset during a sequence");
    @(negedge clk) rst_n = 1'b1;
    run_search(-3.0e-6);
    check("one search after reset leaves DONE low", done == 1'b0, "done=0");
    checkpoint("search after reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_checkpoints = %0d", checkpoints);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
