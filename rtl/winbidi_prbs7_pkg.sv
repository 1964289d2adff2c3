// ==============================================================================
// winbidi_prbs7_pkg.sv     PRBS7 word step shared by generator and checker
// ==============================================================================

// Bit 0 of a word is sent first. Each bit is state[6] xor state[5], shifted in
// at state[0], as in winbidi/prbs.py.

package winbidi_prbs7_pkg;

  // 16 steps of x^7 + x^6 + 1, returning the new state and the word
  function automatic logic [22:0] prbs7_word(input logic [6:0] start);
    logic [6:0]  bits;
    logic [15:0] out;
    bits = start;
    for (int i = 0; i < 16; i++) begin
      out[i] = bits[6] ^ bits[5];
      bits   = {bits[5:0], out[i]};
    end
    prbs7_word = {bits, out};
  endfunction

endpackage
