// ==============================================================================
// winbidi_count_pkg.sv     balanced bit counts for the word sums
// ==============================================================================

package winbidi_count_pkg;

  // A count written as a running sum becomes a sixteen-deep adder chain in
  // synthesis, which misses the word clock at the slow corner.
  function automatic logic [3:0] ones8(input logic [7:0] value);
    logic [1:0] pair [4];
    logic [2:0] quad [2];
    for (int i = 0; i < 4; i++)
      pair[i] = 2'(value[2*i]) + 2'(value[2*i+1]);
    for (int i = 0; i < 2; i++)
      quad[i] = 3'(pair[2*i]) + 3'(pair[2*i+1]);
    ones8 = 4'(quad[0]) + 4'(quad[1]);
  endfunction

  function automatic logic [4:0] ones16(input logic [15:0] value);
    ones16 = 5'(ones8(value[7:0])) + 5'(ones8(value[15:8]));
  endfunction

endpackage
