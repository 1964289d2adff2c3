// ==============================================================================
// winbidi_echo_cal.sv      replica calibration against the local bits
// ==============================================================================

// The search runs with the far end idle, so a decision is the sign of the
// residual echo. Local bits are taken from a history of the transmitted words
// at the lag that the first phase finds, with b0 the bit whose echo lands on
// the sample. Each update is the sign of agreements less disagreements over
// one block, for two classes of sample:
//
//   quiet       b-2 = b-1 = b0 = b+1    sum of main and post taps
//   transition  b-2 = b-1 != b0 = b+1   their difference
//
// The first pass uses quiet samples alone. Neither txd nor txd_late switches
// near them at any sampling phase, so the skew between echo and replica can't
// bias it. Only then do transition samples, which may sit on a local edge,
// split the sum between the taps.
//
// The lag search also places the sampling instant. Where the newer neighbour
// of the best lag correlates at least half as well, the instant sits on the
// edge between them and the newer bit is taken as b0.

module winbidi_echo_cal #(
  parameter int SETTLE_WORDS   = 2,
  parameter int BLOCK_WORDS    = 4,
  parameter int LAG_DWELL      = 6,
  parameter int LAG_FIRST      = 8,
  parameter int LAG_COUNT      = 40,
  parameter int LAG_MIN_PEAK   = 40,
  parameter int FIRST_UPDATES  = 48,
  parameter int FINAL_UPDATES  = 64,
  parameter int RAIL_LIMIT     = 12
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] tx_word,
  input  logic [15:0] rx_word,
  input  logic [4:0]  gain_start,
  input  logic [3:0]  post_start,
  output logic [4:0]  gain,
  output logic [3:0]  post,
  output logic [5:0]  lag,
  output logic        busy,
  output logic        done,
  output logic        fail_lag,
  output logic        fail_gain,
  output logic        fail_post,
  output logic        update
);

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] LAG      = 3'd1;
  localparam logic [2:0] FIRST    = 3'd2;
  localparam logic [2:0] FINAL    = 3'd4;
  localparam logic [2:0] FINISHED = 3'd5;

  localparam logic [3:0] POST_TOP    = 4'b0111;
  localparam logic [3:0] POST_BOTTOM = 4'b1000;

  function automatic logic [4:0] ones(input logic [15:0] value);
    ones = '0;
    for (int i = 0; i < 16; i++)
      ones = ones + 5'(value[i]);
  endfunction

  // agreements minus disagreements of decision and local bit over a mask
  function automatic logic signed [5:0] score(input logic [15:0] agree, input logic [15:0] mask);
    score = $signed({1'b0, ones(agree & mask)}) - $signed({1'b0, ones(~agree & mask)});
  endfunction

  function automatic logic [9:0] magnitude(input logic signed [9:0] value);
    magnitude = value[9] ? 10'(-value) : 10'(value);
  endfunction

  // ---------------------------------------------------------------------------
  // Local bits at the lag
  // ---------------------------------------------------------------------------

  logic [2:0]  phase;
  logic [79:0] history;
  logic [5:0]  lag_used;
  logic [5:0]  candidate;
  logic [18:0] window;
  logic [15:0] b_before;
  logic [15:0] b_previous;
  logic [15:0] b_main;
  logic [15:0] b_next;
  logic [15:0] agree;
  logic [15:0] quiet;
  logic [15:0] transition;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history <= '0;
    else
      history <= {tx_word, history[79:16]};
  end

  assign lag_used = (phase == LAG) ? candidate : lag;
  assign window   = history[7'd62 - 7'(lag_used) +: 19];

  always_comb begin
    for (int i = 0; i < 16; i++) begin
      b_before[i]   = window[i];
      b_previous[i] = window[i + 1];
      b_main[i]     = window[i + 2];
      b_next[i]     = window[i + 3];
    end
  end

  assign agree      = ~(rx_word ^ b_main);
  assign quiet      = ~(b_before ^ b_previous) & ~(b_previous ^ b_main) & ~(b_main ^ b_next);
  assign transition = ~(b_before ^ b_previous) & (b_previous ^ b_main) & ~(b_main ^ b_next);

  // ---------------------------------------------------------------------------
  // Block signs
  // ---------------------------------------------------------------------------

  logic [3:0]        settle;
  logic [3:0]        words;
  logic [7:0]        updates;
  logic signed [9:0] sum_total;
  logic signed [9:0] difference_total;
  logic [9:0]        best_peak;
  logic [5:0]        best_lag;
  logic [9:0]        last_peak;
  logic [9:0]        newer_peak;
  logic [3:0]        rail_sum;
  logic [3:0]        rail_gain;
  logic [3:0]        rail_post;

  logic sum_up, sum_down, difference_up, difference_down;
  logic gain_up, gain_down, post_up, post_down;
  logic gain_top, gain_bottom, post_top, post_bottom, post_negative;
  logic measuring;

  assign sum_up          = sum_total > 0;
  assign sum_down        = sum_total < 0;
  assign difference_up   = difference_total > 0;
  assign difference_down = difference_total < 0;

  assign gain_top    = gain == 5'd31;
  assign gain_bottom = gain == 5'd0;
  assign post_top    = post == POST_TOP;
  assign post_bottom = post == POST_BOTTOM;
  assign post_negative = post[3];

  // Equal signs move the main tap and opposite signs the post tap, and a tied
  // difference counts as equal. The first pass sees the sum alone, so it
  // walks the post tap back towards zero where that also moves the sum the
  // right way, and moves the post tap past zero only while the main tap rests
  // on a rail.
  always_comb begin
    gain_up   = 1'b0;
    gain_down = 1'b0;
    post_up   = 1'b0;
    post_down = 1'b0;
    if (phase == FIRST) begin
      if (sum_up) begin
        post_up = post_negative || gain_top;
        gain_up = !post_up;
      end else if (sum_down) begin
        post_down = (!post_negative && post != 4'd0) || gain_bottom;
        gain_down = !post_down;
      end
    end else begin
      gain_up   = sum_up && !difference_down;
      gain_down = sum_down && !difference_up;
      post_up   = sum_up && difference_down;
      post_down = sum_down && difference_up;
    end
  end

  assign measuring = busy && settle == '0 && words != 4'(BLOCK_WORDS);

  // lag at the end of the search
  logic [9:0] total_magnitude;
  logic [9:0] final_peak;
  logic [9:0] final_newer;
  logic [5:0] final_lag;
  logic [5:0] lag_choice;

  assign total_magnitude = magnitude(sum_total);

  always_comb begin
    if (total_magnitude > best_peak) begin
      final_peak  = total_magnitude;
      final_newer = last_peak;
      final_lag   = candidate;
    end else begin
      final_peak  = best_peak;
      final_newer = newer_peak;
      final_lag   = best_lag;
    end
    lag_choice = final_lag;
    if (2 * final_newer >= final_peak && final_lag != 6'(LAG_FIRST))
      lag_choice = final_lag - 6'd1;
  end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase            <= IDLE;
      settle           <= '0;
      words            <= '0;
      updates          <= '0;
      candidate        <= '0;
      sum_total        <= '0;
      difference_total <= '0;
      best_peak        <= '0;
      best_lag         <= '0;
      last_peak        <= '0;
      newer_peak       <= '0;
      rail_sum         <= '0;
      rail_gain        <= '0;
      rail_post        <= '0;
      gain             <= 5'd16;
      post             <= 4'd0;
      lag              <= '0;
      busy             <= 1'b0;
      done             <= 1'b0;
      fail_lag         <= 1'b0;
      fail_gain        <= 1'b0;
      fail_post        <= 1'b0;
      update           <= 1'b0;
    end else begin
      update <= 1'b0;

      if (start) begin
        // lag search on the lowest main tap, so the echo is under-cancelled
        phase            <= LAG;
        settle           <= 4'(SETTLE_WORDS);
        words            <= '0;
        updates          <= '0;
        candidate        <= 6'(LAG_FIRST);
        sum_total        <= '0;
        difference_total <= '0;
        best_peak        <= '0;
        best_lag         <= 6'(LAG_FIRST);
        last_peak        <= '0;
        newer_peak       <= '0;
        rail_sum         <= '0;
        rail_gain        <= '0;
        rail_post        <= '0;
        gain             <= 5'd0;
        post             <= 4'd0;
        busy             <= 1'b1;
        done             <= 1'b0;
        fail_lag         <= 1'b0;
        fail_gain        <= 1'b0;
        fail_post        <= 1'b0;
      end else if (busy && settle != '0) begin
        settle <= settle - 4'd1;
      end else if (busy && phase == LAG) begin
        if (measuring) begin
          sum_total <= sum_total + 10'(score(agree, 16'hffff));
          words     <= words + 4'd1;
          if (words == 4'(LAG_DWELL - 1))
            words <= 4'(BLOCK_WORDS);
        end else begin
          // candidate finished
          if (magnitude(sum_total) > best_peak) begin
            best_peak  <= magnitude(sum_total);
            best_lag   <= candidate;
            newer_peak <= last_peak;
          end
          last_peak <= magnitude(sum_total);
          sum_total <= '0;
          words     <= '0;
          candidate <= candidate + 6'd1;
          if (candidate == 6'(LAG_FIRST + LAG_COUNT - 1)) begin
            lag    <= lag_choice;
            gain   <= gain_start;
            post   <= post_start;
            phase  <= FIRST;
            settle <= 4'(SETTLE_WORDS);
            if (final_peak < 10'(LAG_MIN_PEAK)) begin
              fail_lag <= 1'b1;
              phase    <= FINISHED;
              busy     <= 1'b0;
              done     <= 1'b1;
            end
          end
        end
      end else if (busy) begin
        if (measuring) begin
          sum_total        <= sum_total + 10'(score(agree, quiet));
          difference_total <= difference_total + 10'(score(agree, transition));
          words            <= words + 4'd1;
        end else begin
          // one sign-sign update
          update           <= 1'b1;
          updates          <= updates + 8'd1;
          words            <= '0;
          settle           <= 4'(SETTLE_WORDS);
          sum_total        <= '0;
          difference_total <= '0;

          if (gain_up && !gain_top)
            gain <= gain + 5'd1;
          else if (gain_down && !gain_bottom)
            gain <= gain - 5'd1;
          if (post_up && !post_top)
            post <= post + 4'd1;
          else if (post_down && !post_bottom)
            post <= post - 4'd1;

          // rail time-outs
          if (phase == FIRST) begin
            if ((post_up && post_top) || (post_down && post_bottom)) begin
              rail_sum <= rail_sum + 4'd1;
              if (rail_sum == 4'(RAIL_LIMIT - 1))
                fail_gain <= 1'b1;
            end else begin
              rail_sum <= '0;
            end
          end else begin
            if ((gain_up && gain_top) || (gain_down && gain_bottom)) begin
              rail_gain <= rail_gain + 4'd1;
              if (rail_gain == 4'(RAIL_LIMIT - 1))
                fail_gain <= 1'b1;
            end else begin
              rail_gain <= '0;
            end
            if ((post_up && post_top) || (post_down && post_bottom)) begin
              rail_post <= rail_post + 4'd1;
              if (rail_post == 4'(RAIL_LIMIT - 1))
                fail_post <= 1'b1;
            end else begin
              rail_post <= '0;
            end
          end

          // next phase
          if (phase == FIRST && updates == 8'(FIRST_UPDATES - 1)) begin
            phase   <= FINAL;
            updates <= '0;
          end else if (phase == FINAL && updates == 8'(FINAL_UPDATES - 1)) begin
            phase <= FINISHED;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
        end
      end

      // a rail time-out ends the search
      if (busy && !start && (fail_gain || fail_post)) begin
        phase <= FINISHED;
        busy  <= 1'b0;
        done  <= 1'b1;
      end
    end
  end

endmodule
