// ==============================================================================
// winbidi_margin_scan.sv   threshold scan of both slicers under PRBS7
// ==============================================================================

// Every threshold code from 0 to 63 is held on both slicers while the checker
// counts errors on the even and odd bits apart. The result is the lowest and
// highest error-free code of each slicer.

module winbidi_margin_scan #(
  parameter int SETTLE_WORDS = 3,
  parameter int DWELL_WORDS  = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] error_bits,
  output logic [5:0]  threshold_even,
  output logic [5:0]  threshold_odd,
  output logic        busy,
  output logic        done,
  output logic [5:0]  low_even,
  output logic [5:0]  high_even,
  output logic        found_even,
  output logic [5:0]  low_odd,
  output logic [5:0]  high_odd,
  output logic        found_odd
);

  localparam logic [5:0]  MID_CODE  = 6'd32;
  localparam logic [15:0] EVEN_BITS = 16'h5555;
  localparam logic [15:0] ODD_BITS  = 16'haaaa;
  localparam int          WAIT_WORDS = SETTLE_WORDS + DWELL_WORDS;

  logic [5:0] code;
  logic [4:0] word_count;
  logic       seen_even;
  logic       seen_odd;
  logic       clean_even;
  logic       clean_odd;

  assign clean_even = !seen_even && (error_bits & EVEN_BITS) == '0;
  assign clean_odd  = !seen_odd && (error_bits & ODD_BITS) == '0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code           <= '0;
      word_count     <= '0;
      seen_even      <= 1'b0;
      seen_odd       <= 1'b0;
      threshold_even <= MID_CODE;
      threshold_odd  <= MID_CODE;
      busy           <= 1'b0;
      done           <= 1'b0;
      low_even       <= '0;
      high_even      <= '0;
      found_even     <= 1'b0;
      low_odd        <= '0;
      high_odd       <= '0;
      found_odd      <= 1'b0;
    end else if (start) begin
      code           <= '0;
      word_count     <= '0;
      seen_even      <= 1'b0;
      seen_odd       <= 1'b0;
      threshold_even <= '0;
      threshold_odd  <= '0;
      busy           <= 1'b1;
      done           <= 1'b0;
      low_even       <= '0;
      high_even      <= '0;
      found_even     <= 1'b0;
      low_odd        <= '0;
      high_odd       <= '0;
      found_odd      <= 1'b0;
    end else if (busy) begin
      word_count <= word_count + 5'd1;
      if (word_count >= 5'(SETTLE_WORDS)) begin
        seen_even <= seen_even || (error_bits & EVEN_BITS) != '0;
        seen_odd  <= seen_odd || (error_bits & ODD_BITS) != '0;
      end

      if (word_count == 5'(WAIT_WORDS - 1)) begin
        // record this code, then step
        if (clean_even) begin
          if (!found_even)
            low_even <= code;
          high_even  <= code;
          found_even <= 1'b1;
        end
        if (clean_odd) begin
          if (!found_odd)
            low_odd <= code;
          high_odd  <= code;
          found_odd <= 1'b1;
        end
        word_count <= '0;
        seen_even  <= 1'b0;
        seen_odd   <= 1'b0;
        code       <= code + 6'd1;
        if (code == 6'd63) begin
          threshold_even <= MID_CODE;
          threshold_odd  <= MID_CODE;
          busy           <= 1'b0;
          done           <= 1'b1;
        end else begin
          threshold_even <= code + 6'd1;
          threshold_odd  <= code + 6'd1;
        end
      end
    end
  end

endmodule
