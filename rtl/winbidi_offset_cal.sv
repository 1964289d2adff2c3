// ==============================================================================
// winbidi_offset_cal.sv    slicer offset trim by binary search
// ==============================================================================

// Both slicers are searched at once with both ends idle. A trial bit is kept
// while the slicer still decides 1 on most samples, since a higher trim code
// raises its threshold. The last step repeats the final code and flags a
// slicer that is still one-sided on a rail code.
//
// Outside the search the echo calibration steps each trim by one code, as it
// adapts the trims to the DC at sum with the local end transmitting.

module winbidi_offset_cal
  import winbidi_count_pkg::*;
#(
  parameter int SETTLE_WORDS = 2,
  parameter int DWELL_WORDS  = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] word,
  input  logic [1:0]  trim_raise,
  input  logic [1:0]  trim_lower,
  output logic [4:0]  trim_even,
  output logic [4:0]  trim_odd,
  output logic        busy,
  output logic        done,
  output logic        fail_even,
  output logic        fail_odd
);

  localparam int SAMPLES    = DWELL_WORDS * 8;
  localparam int HALF       = SAMPLES / 2;
  localparam int QUARTER    = SAMPLES / 4;
  localparam int LAST_STEP  = 5;
  localparam int WAIT_WORDS = SETTLE_WORDS + DWELL_WORDS;

  logic [2:0] step;
  logic [4:0] code_even;
  logic [4:0] code_odd;
  logic [7:0] word_count;
  logic [7:0] ones_even;
  logic [7:0] ones_odd;
  logic [7:0] even_bits;
  logic [7:0] odd_bits;
  logic [7:0] total_even;
  logic [7:0] total_odd;
  logic       keep_even;
  logic       keep_odd;
  logic [4:0] trial;
  logic [4:0] next_even;
  logic [4:0] next_odd;

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      even_bits[i] = word[2 * i];
      odd_bits[i]  = word[2 * i + 1];
    end
  end

  assign total_even = ones_even + 8'(ones8(even_bits));
  assign total_odd  = ones_odd + 8'(ones8(odd_bits));
  assign keep_even  = total_even > 8'(HALF);
  assign keep_odd   = total_odd > 8'(HALF);
  assign trial      = (step < 3'(LAST_STEP)) ? (5'b10000 >> step) : 5'b00000;
  assign next_even  = keep_even ? (code_even | trial) : code_even;
  assign next_odd   = keep_odd ? (code_odd | trial) : code_odd;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= '0;
      code_even  <= '0;
      code_odd   <= '0;
      word_count <= '0;
      ones_even  <= '0;
      ones_odd   <= '0;
      trim_even  <= 5'd16;
      trim_odd   <= 5'd16;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail_even  <= 1'b0;
      fail_odd   <= 1'b0;
    end else if (start) begin
      step       <= '0;
      code_even  <= '0;
      code_odd   <= '0;
      word_count <= '0;
      ones_even  <= '0;
      ones_odd   <= '0;
      trim_even  <= 5'b10000;
      trim_odd   <= 5'b10000;
      busy       <= 1'b1;
      done       <= 1'b0;
      fail_even  <= 1'b0;
      fail_odd   <= 1'b0;
    end else if (busy) begin
      word_count <= word_count + 8'd1;
      if (word_count >= 8'(SETTLE_WORDS)) begin
        ones_even <= total_even;
        ones_odd  <= total_odd;
      end

      if (word_count == 8'(WAIT_WORDS - 1)) begin
        word_count <= '0;
        ones_even  <= '0;
        ones_odd   <= '0;
        if (step < 3'(LAST_STEP)) begin
          // keep or drop the trial bit, then try the next one
          code_even <= next_even;
          code_odd  <= next_odd;
          trim_even <= next_even | (trial >> 1);
          trim_odd  <= next_odd | (trial >> 1);
          step      <= step + 3'd1;
        end else begin
          // verify on the final code
          fail_even <= (trim_even == 5'd31 && total_even > 8'(SAMPLES - QUARTER)) ||
                       (trim_even == 5'd0 && total_even < 8'(QUARTER));
          fail_odd  <= (trim_odd == 5'd31 && total_odd > 8'(SAMPLES - QUARTER)) ||
                       (trim_odd == 5'd0 && total_odd < 8'(QUARTER));
          busy      <= 1'b0;
          done      <= 1'b1;
        end
      end
    end else begin
      if (trim_raise[0] && trim_even != 5'd31)
        trim_even <= trim_even + 5'd1;
      else if (trim_lower[0] && trim_even != 5'd0)
        trim_even <= trim_even - 5'd1;
      if (trim_raise[1] && trim_odd != 5'd31)
        trim_odd <= trim_odd + 5'd1;
      else if (trim_lower[1] && trim_odd != 5'd0)
        trim_odd <= trim_odd - 5'd1;
    end
  end

endmodule
