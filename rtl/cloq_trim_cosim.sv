//------------------------------------------------------------------------------
// cloq_trim_cosim.sv   cloq_trim with one input and one output vector
//------------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice d_cosim maps its nodes to ports bit by bit, so the trim logic is
// seen through one input vector and one output vector.
module cloq_trim_cosim (
  input  logic [11:0] pins_in,   // {sign, code2, load_half, load_code[4:0], load, start, rst_n, clk}
  output logic [6:0]  pins_out   // {done, half, trim[4:0]}
);

  cloq_trim trim_logic (
    .clk       (pins_in[0]),
    .rst_n     (pins_in[1]),
    .start     (pins_in[2]),
    .load      (pins_in[3]),
    .load_code (pins_in[8:4]),
    .load_half (pins_in[9]),
    .code2     (pins_in[10]),
    .sign      (pins_in[11]),
    .trim      (pins_out[4:0]),
    .half      (pins_out[5]),
    .done      (pins_out[6])
  );

endmodule
