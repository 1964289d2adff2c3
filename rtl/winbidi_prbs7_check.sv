// ==============================================================================
// winbidi_prbs7_check.sv   self-seeding PRBS7 checker and error counters
// ==============================================================================

module winbidi_prbs7_check
  import winbidi_prbs7_pkg::*;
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

  function automatic logic [4:0] ones(input logic [15:0] value);
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(value[i]);
  endfunction

  function automatic logic [15:0] saturating_add(input logic [15:0] total, input logic [4:0] step);
    logic [16:0] sum;
    sum = {1'b0, total} + 17'(step);
    saturating_add = sum[16] ? 16'hffff : sum[15:0];
  endfunction

  logic [6:0]  state;
  logic [6:0]  next_state;
  logic [15:0] expected;
  logic [15:0] mismatch;
  logic [6:0]  word_state;
  logic        seeded;
  logic        clean_words;

  // prediction
  assign {next_state, expected} = prbs7_word(state);

  assign mismatch   = word ^ expected;
  assign word_state = {word[9], word[10], word[11], word[12], word[13], word[14], word[15]};

  // seeding and lock
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state       <= 7'h7f;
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
        clean_words <= 1'b1;
        locked      <= clean_words;
      end else begin
        // An all-zero word can't seed a PRBS7 state.
        state       <= word_state;
        seeded      <= word_state != '0;
        clean_words <= 1'b0;
      end
    end else begin
      state      <= next_state;
      error_bits <= mismatch;
      if (!hold && ones(mismatch) >= 5'd8) begin
        locked <= 1'b0;
        seeded <= 1'b0;
      end
    end
  end

  // error counters
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors_even <= '0;
      errors_odd  <= '0;
    end else if (clear) begin
      errors_even <= '0;
      errors_odd  <= '0;
    end else if (enable && count) begin
      // A word received out of lock counts as wrong in every bit.
      errors_even <= saturating_add(errors_even, locked ? ones(mismatch & EVEN_BITS) : 5'd8);
      errors_odd  <= saturating_add(errors_odd, locked ? ones(mismatch & ODD_BITS) : 5'd8);
    end
  end

endmodule
