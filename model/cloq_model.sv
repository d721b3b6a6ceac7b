//------------------------------------------------------------------------------
// cloq_model.sv   real-number model of the cloq quantizer
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module cloq_model (
  input  real        iin,    // A, positive into IIN
  input  logic [4:0] trim,
  input  logic       half,
  output logic       sign,
  output logic [2:0] code
);

  //============================================================================
  // Block parameters
  //============================================================================
  // Every value comes from the file named by +cloq_params, which the model
  // bench writes from its block simulations; the model has no value of its own.

  real gain_pos;             // conveyor, X / IIN for current into IIN
  real gain_neg;             // conveyor, X / -IIN for current out of IIN
  real zero_current;         // conveyor, X at zero input, A
  real ratio [1:7];          // fan-out, output k / X
  real branch [1:7];         // ladder, branch k at TRIM 16 with HALF clear, A
  real dac_gain;             // ladder, slope against the DAC law
  real dac_offset;           // ladder, share of branch(16) left at a law of zero

  // A testbench that changes a parameter triggers retuned.
  event retuned;

  task automatic read_parameters(input string path);
    int         file;
    int         count;
    string      name;
    real        value;
    int         index;
    logic [18:0] found;

    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "cloq_model: cannot open %s", path);
    // one bit a parameter: the five single ones, then ratio and branch 1 to 7
    found = '0;
    while (!$feof(file)) begin
      count = $fscanf(file, "%s = %f\n", name, value);
      if (count != 2) begin
        if ($feof(file) && count <= 0) break;
        $fatal(1, "cloq_model: garbled line in %s after %0d values", path, $countones(found));
      end
      if (name == "gain_pos")          begin gain_pos     = value; index = 0; end
      else if (name == "gain_neg")     begin gain_neg     = value; index = 1; end
      else if (name == "zero_current") begin zero_current = value; index = 2; end
      else if (name == "dac_gain")     begin dac_gain     = value; index = 3; end
      else if (name == "dac_offset")   begin dac_offset   = value; index = 4; end
      else if ($sscanf(name, "ratio%d", index) == 1 && index >= 1 && index <= 7) begin
        ratio[index] = value;
        index += 4;
      end
      else if ($sscanf(name, "branch%d", index) == 1 && index >= 1 && index <= 7) begin
        branch[index] = value;
        index += 11;
      end
      else
        $fatal(1, "cloq_model: unknown parameter %s in %s", name, path);
      if (found[index])
        $fatal(1, "cloq_model: %s gives %s twice", path, name);
      found[index] = 1'b1;
    end
    $fclose(file);
    if (!(&found))
      $fatal(1, "cloq_model: %s holds %0d of the 19 parameters", path, $countones(found));
  endtask

  initial begin
    string path;
    if (!$value$plusargs("cloq_params=%s", path))
      $fatal(1, "cloq_model: no +cloq_params file");
    read_parameters(path);
    -> retuned;
  end

  //============================================================================
  // Equations
  //============================================================================

  // trim DAC law, 1.000 at code 16 with HALF clear
  function automatic real dac_law(logic [4:0] code_in, logic half_in);
    return 0.840 + 0.01 * code_in + 0.005 * half_in;
  endfunction

  real  iabs;
  real  output_current [1:7];
  real  reference [1:7];
  logic [7:1] above;

  always @(iin, trim, half, retuned) begin
    // absolute value
    sign = iin > 0.0;
    iabs = (sign ? gain_pos * iin : -gain_neg * iin) + zero_current;

    // fan-out copies against the trimmed ladder
    for (int k = 1; k <= 7; k++) begin
      output_current[k] = ratio[k] * iabs;
      reference[k]      = branch[k] * (dac_gain * dac_law(trim, half) + dac_offset);
      above[k]          = output_current[k] > reference[k];
    end

    // thermometer to binary, as the encoder's gates
    code[2] = above[4];
    code[1] = above[2] ^ above[4] ^ above[6];
    code[0] = ^above;
  end

endmodule
