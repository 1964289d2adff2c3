// ==============================================================================
// winbidi_prbs7_check.sv   self-seeding PRBS7 checker and error counters
// ==============================================================================

module winbidi_prbs7_check
  import winbidi_prbs7_pkg::*;
  import winbidi_count_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        hold,
  input  logic        count,
  input  logic        clear,
  input  logic [15:0] word,
  output logic        locked,
  output logic [15:0] error_bits,
  output logic [15:0] errors_even,
  output logic [15:0] errors_odd
);

  localparam logic [15:0] EVEN_BITS = 16'h5555;
  localparam logic [15:0] ODD_BITS  = 16'haaaa;

  function automatic logic [15:0] saturating_add(input logic [15:0] total, input logic [4:0] step);
    logic [16:0] sum;
    sum = {1'b0, total} + 17'(step);
    saturating_add = sum[16] ? 16'hffff : sum[15:0];
  endfunction

  localparam logic [22:0] AFTER_RESET = prbs7_word(7'h7f);

  logic [6:0]  state;
  logic [6:0]  next_state;
  logic [15:0] expected;
  logic [22:0] after_state;
  logic [22:0] after_next;
  logic [22:0] after_seed;
  logic [15:0] mismatch;
  logic [6:0]  word_state;
  logic        seeded;
  logic        clean_words;

  // prediction
  // The expected word is a register beside the state it comes from, to keep
  // the PRBS steps off the path through the bit count.
  assign after_state = prbs7_word(state);
  assign next_state  = after_state[22:16];
  assign after_next  = prbs7_word(next_state);
  assign after_seed  = prbs7_word(word_state);

  assign mismatch   = word ^ expected;
  assign word_state = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};

  // seeding and lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= 7'h7f;
      expected    <= AFTER_RESET[15:0];
      seeded      <= 1'b0;
      clean_words <= 1'b0;
      locked      <= 1'b0;
      error_bits  <= '0;
    end else if (!enable) begin
      seeded      <= 1'b0;
      clean_words <= 1'b0;
      locked      <= 1'b0;
      error_bits  <= '0;
    end else if (!locked) begin
      error_bits <= '0;
      if (seeded && mismatch == '0) begin
        state       <= next_state;
        expected    <= after_next[15:0];
        clean_words <= 1'b1;
        locked      <= clean_words;
      end else begin
        // An all-zero word can't seed a PRBS7 state.
        state       <= word_state;
        expected    <= after_seed[15:0];
        seeded      <= word_state != '0;
        clean_words <= 1'b0;
      end
    end else begin
      state      <= next_state;
      expected   <= after_next[15:0];
      error_bits <= mismatch;
      if (!hold && ones16(mismatch) >= 5'd8) begin
        locked <= 1'b0;
        seeded <= 1'b0;
      end
    end
  end

  // error counters
  // A word's errors are added one word later, because the count and the
  // 16-bit add together miss the word clock at the slow corner. A clear drops
  // the word still in flight, as it dropped every earlier one.
  logic [4:0] step_even;
  logic [4:0] step_odd;
  logic       step_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step_even   <= '0;
      step_odd    <= '0;
      step_valid  <= 1'b0;
      errors_even <= '0;
      errors_odd  <= '0;
    end else begin
      // A word received out of lock counts as wrong in every bit.
      step_even  <= locked ? ones16(mismatch & EVEN_BITS) : 5'd8;
      step_odd   <= locked ? ones16(mismatch & ODD_BITS) : 5'd8;
      step_valid <= enable && count && !clear;
      if (clear) begin
        errors_even <= '0;
        errors_odd  <= '0;
      end else if (step_valid) begin
        errors_even <= saturating_add(errors_even, step_even);
        errors_odd  <= saturating_add(errors_odd, step_odd);
      end
    end
  end

endmodule
