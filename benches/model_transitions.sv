//------------------------------------------------------------------------------
// model_transitions.sv   code transitions of the cloq model
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module model_transitions;

  real        iin = 0.0;
  logic [4:0] trim;
  logic       half;
  logic       sign;
  logic [2:0] code;

  cloq_model model (.*);

  // code at one input, after the model has evaluated it
  task automatic apply(input real current, output int result);
    iin = current;
    #1;
    result = code;
  endtask

  // Transition k of one sign: the smallest magnitude that reads code k or
  // more, found by bisection between zero and 24 uA.
  task automatic transition(input int k, input real direction, output real magnitude);
    real low  = 0.0;
    real high = 24e-6;
    int  result;

    apply(direction * high, result);
    if (result < k)
      $fatal(1, "code %0d at %g A never reaches %0d", result, direction * high, k);
    apply(direction * low, result);
    if (result >= k)
      $fatal(1, "code %0d at zero input already reaches %0d", result, k);
    repeat (60) begin
      apply(direction * (low + high) / 2, result);
      if (result >= k) high = (low + high) / 2;
      else             low  = (low + high) / 2;
    end
    magnitude = high;
  endtask

  initial begin
    int  code_in;
    int  half_in;
    int  points;
    int  result;
    real magnitude;
    real current;

    if (!$value$plusargs("trim=%d", code_in) || !$value$plusargs("half=%d", half_in))
      $fatal(1, "model_transitions needs +trim and +half");
    trim = 5'(code_in);
    half = half_in[0];
    #1;

    // transfer characteristic, on request
    if ($value$plusargs("transfer=%d", points)) begin
      for (int i = 0; i <= points; i++) begin
        current = -12.5e-6 + 25e-6 * i / points;
        apply(current, result);
        $display("%.6f %0d %0d", current * 1e6, sign, result);
      end
      $finish;
    end

    for (int k = 1; k <= 7; k++) begin
      transition(k, 1.0, magnitude);
      $display("model_trip_pos%0d_ua = %.6f", k, magnitude * 1e6);
      transition(k, -1.0, magnitude);
      $display("model_trip_neg%0d_ua = %.6f", k, magnitude * 1e6);
    end
    $finish;
  end

endmodule
