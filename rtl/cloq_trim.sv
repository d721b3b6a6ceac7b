//------------------------------------------------------------------------------
// cloq_trim.sv   two-sided trim search for the cloq reference ladder
//------------------------------------------------------------------------------
`timescale 1ns/1ps

module cloq_trim #(
  parameter int SETTLE_CYCLES = 128
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       load,
  input  logic [4:0] load_code,
  input  logic       load_half,
  input  logic       code2,
  input  logic       sign,
  output logic [4:0] trim,
  output logic       half,
  output logic       done
);

  localparam int COUNT_BITS = $clog2(SETTLE_CYCLES);

  // synchronisers
  logic code2_meta, code2_sync;
  logic sign_meta, sign_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code2_meta <= 1'b0;
      code2_sync <= 1'b0;
      sign_meta  <= 1'b0;
      sign_sync  <= 1'b0;
    end else begin
      code2_meta <= code2;
      code2_sync <= code2_meta;
      sign_meta  <= sign;
      sign_sync  <= sign_meta;
    end
  end

  // codes found on each sign
  logic [4:0] code_pos, code_neg;
  logic       have_pos, have_neg;

  // successive approximation
  logic                  busy;
  logic                  search_sign;
  logic [2:0]            bit_index;
  logic [COUNT_BITS-1:0] settle_count;
  logic [4:0]            result;
  logic [4:0]            other_code;
  logic                  have_other;
  logic [5:0]            combined;

  // the trial bit stays set while the input still reads above threshold 4
  always_comb begin
    result = trim;
    if (!code2_sync)
      result[bit_index] = 1'b0;
  end

  // 2 x TRIM + HALF = code+ + code- + 1, midway between the two searches
  assign other_code = search_sign ? code_neg : code_pos;
  assign have_other = search_sign ? have_neg : have_pos;
  assign combined   = 6'(result) + 6'(other_code) + 6'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim         <= 5'd16;
      half         <= 1'b0;
      done         <= 1'b0;
      busy         <= 1'b0;
      search_sign  <= 1'b0;
      bit_index    <= 3'd4;
      settle_count <= '0;
      code_pos     <= 5'd0;
      code_neg     <= 5'd0;
      have_pos     <= 1'b0;
      have_neg     <= 1'b0;
    end else if (load) begin
      trim     <= load_code;
      half     <= load_half;
      done     <= 1'b1;
      busy     <= 1'b0;
      have_pos <= 1'b0;
      have_neg <= 1'b0;
    end else if (start) begin
      // A START after DONE begins a new calibration, so a code from the last
      // one is never combined with a new search. Every trial is made on whole
      // steps, so HALF clears.
      if (done) begin
        have_pos <= 1'b0;
        have_neg <= 1'b0;
      end
      trim         <= 5'd16;
      half         <= 1'b0;
      done         <= 1'b0;
      busy         <= 1'b1;
      bit_index    <= 3'd4;
      settle_count <= '0;
    end else if (busy) begin
      if (settle_count != COUNT_BITS'(SETTLE_CYCLES - 1)) begin
        settle_count <= settle_count + 1'b1;

        // the sign is taken once the input has settled for a whole trial
        if (bit_index == 3'd4 && settle_count == COUNT_BITS'(SETTLE_CYCLES - 2))
          search_sign <= sign_sync;
      end else begin
        settle_count <= '0;

        if (bit_index != 3'd0) begin
          trim                   <= result;
          trim[bit_index - 1'b1] <= 1'b1;
          bit_index              <= bit_index - 1'b1;
        end else begin
          busy <= 1'b0;
          if (search_sign) begin
            code_pos <= result;
            have_pos <= 1'b1;
          end else begin
            code_neg <= result;
            have_neg <= 1'b1;
          end

          if (have_other) begin
            trim <= combined[5:1];
            half <= combined[0];
            done <= 1'b1;
          end else begin
            trim <= result;
          end
        end
      end
    end
  end

endmodule
