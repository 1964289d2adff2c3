// ==============================================================================
// winbidi_dc_cal.sv        front-end DC-offset code by binary search
// ==============================================================================

// The search runs with both ends idle and the slicer trims at mid code, on
// the decisions of both slicers together. It works on the code in offset
// binary, where a higher code raises sum against ref, and keeps a trial bit
// while most decisions are still 0. The last step repeats the final code and
// flags a search that is still one-sided on a rail code. Outside the search
// the code holds, and a register write can load it.

module winbidi_dc_cal
  import winbidi_count_pkg::*;
#(
  parameter int SETTLE_WORDS = 2,
  parameter int DWELL_WORDS  = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] word,
  input  logic        load,
  input  logic [7:0]  load_code,
  output logic [7:0]  code,
  output logic        busy,
  output logic        done,
  output logic        fail
);

  localparam int SAMPLES    = DWELL_WORDS * 16;
  localparam int HALF       = SAMPLES / 2;
  localparam int QUARTER    = SAMPLES / 4;
  localparam int LAST_STEP  = 8;
  // A word's count is summed one word later, so each step waits one word
  // more and still sums the same words.
  localparam int WAIT_WORDS = SETTLE_WORDS + DWELL_WORDS + 1;

  logic [3:0] step;
  logic [7:0] level;
  logic [7:0] kept;
  logic [7:0] word_count;
  logic [7:0] ones;
  logic [4:0] word_ones;
  logic [7:0] total;
  logic       keep;
  logic [7:0] trial;
  logic [7:0] next_kept;

  // two's complement out, offset binary inside
  assign code      = level ^ 8'h80;
  assign total     = ones + 8'(word_ones);
  assign keep      = total < 8'(HALF);
  assign trial     = (step < 4'(LAST_STEP)) ? (8'h80 >> step) : 8'h00;
  assign next_kept = keep ? (kept | trial) : kept;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      word_ones <= '0;
    else
      word_ones <= ones16(word);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step       <= '0;
      level      <= 8'h80;
      kept       <= '0;
      word_count <= '0;
      ones       <= '0;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (start) begin
      step       <= '0;
      level      <= 8'h80;
      kept       <= '0;
      word_count <= '0;
      ones       <= '0;
      busy       <= 1'b1;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (busy) begin
      word_count <= word_count + 8'd1;
      if (word_count > 8'(SETTLE_WORDS))
        ones <= total;

      if (word_count == 8'(WAIT_WORDS - 1)) begin
        word_count <= '0;
        ones       <= '0;
        if (step < 4'(LAST_STEP)) begin
          // keep or drop the trial bit, then try the next one
          kept  <= next_kept;
          level <= next_kept | (trial >> 1);
          step  <= step + 4'd1;
        end else begin
          // verify on the final code
          fail <= (level == 8'hff && total < 8'(QUARTER)) ||
                  (level == 8'h00 && total > 8'(SAMPLES - QUARTER));
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end else if (load) begin
      level <= load_code ^ 8'h80;
    end
  end

endmodule
