// ==============================================================================
// winbidi_prbs7_gen.sv     PRBS7 generator on 16-bit words
// ==============================================================================

module winbidi_prbs7_gen
  import winbidi_prbs7_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  input  logic        advance,
  output logic [15:0] word
);

  logic [6:0]  state;
  logic [6:0]  next_state;

  // The word follows the state, so the first word of a window is already valid.
  assign {next_state, word} = prbs7_word(state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      state <= 7'h7f;
    else if (load)
      state <= seed;
    else if (advance)
      state <= next_state;
  end

endmodule
