//------------------------------------------------------------------------------
// logic_reset_tb.sv   trim logic outputs known after reset
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_reset_tb;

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
  int         unknown = 0;
  int         checkpoints = 0;

  cloq_model model (.iin(iin), .trim(trim), .half(half), .sign(sign), .code(code));
  cloq_trim  dut (.clk, .rst_n, .start, .load, .load_code, .load_half,
                  .code2(code[2]), .sign, .trim, .half, .done);

  always #50 clk = ~clk;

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

  task automatic pulse_load();
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
  endtask

  initial begin
    // reset with every other input unknown
    rst_n = 1'b0;
    #1 checkpoint("reset asserted at time zero");
    repeat (3) @(negedge clk);
    checkpoint("reset held with unknown inputs");
    start = 1'b0;
    load = 1'b0;
    load_code = 5'd0;
    load_half = 1'b0;
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    checkpoint("reset released");

    // both searches
    iin = 3.0e-6;
    pulse_start();
    repeat (5 * 128 + 8) @(negedge clk);
    checkpoint("first search");
    iin = -3.0e-6;
    pulse_start();
    repeat (5 * 128 + 8) @(negedge clk);
    checkpoint("second search");

    // load, then start after load
    load_code = 5'd9;
    load_half = 1'b1;
    pulse_load();
    checkpoint("load");
    pulse_start();
    repeat (200) @(negedge clk);
    checkpoint("start after load");

    // reset in the middle of a search
    @(negedge clk) rst_n = 1'b0;
    #1 checkpoint("reset during a search");
    @(negedge clk) rst_n = 1'b1;
    repeat (2) @(negedge clk);
    checkpoint("reset released after a search");

    $display("reset_checkpoints = %0d", checkpoints);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
