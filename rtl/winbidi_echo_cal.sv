// ==============================================================================
// winbidi_echo_cal.sv      replica taps and DC trims against the local bits
// ==============================================================================

// The search runs with the far end idle, so a decision is the sign of the
// residual echo less the slicer's level. Local bits come from a history of the
// transmitted words at the lag that the first phase finds, with b0 the bit on
// the main tap. Tap t is driven by its own bit (pre b+1, main b0, post j b-j)
// and each slicer's trim by a constant, as a sign-sign search over blocks.
//
// A tap's pulse spans its own bit and the older one by a share that depends
// on the lane phase. A sample on which the two are equal sees the whole
// pulse, whatever the phase, and counts twice. A sample at a local
// transition counts once. Those samples alone tell the pre-cursor and main
// taps apart, but their sign follows the larger share, which the skew between
// echo and replica can move.
//
// A decision against the slicer's level alone only sees the residual near
// that level. Around the peak residual's best codes few samples lie there,
// so the sign-sign search drifts by two to four codes. In the final pass one
// slicer's threshold therefore steps every word through 16 codes spread over
// +/-15 codes about mid code, and the taps count that slicer's samples only.
// Averaged over a block, a dithered decision follows the residual itself, so
// the taps settle near its least-squares codes. The slicers take turns block
// by block, and each trim moves only in the blocks where its slicer is not
// dithered, since the trims must follow the median.
//
// The lag search runs with every tap at zero, which moves the slicer input by
// the replica's whole DC level. The trims therefore follow the decisions'
// balance over LAG_TRIM candidates before the sweep that counts. A slicer
// left at the idle level decides on the OR of two bits, which in PRBS7
// correlates as well with a bit six places newer as with the echo's own.
//
// The echo's correlation peaks on one bit over most of the UI, so it can't
// place the replica's pulses. The search starts with b0 one bit older than
// the echo's peak, as the replica lags the echo in the measured circuits.
// Where that bit is wrong the taps run onto their rails or keep wandering, so
// a first pass that ends with a code on a rail, or with a code that moved by
// more than MOVE_LIMIT over its last MOVE_UPDATES updates, is run again at
// the echo's peak. Near the lane's phase the small post taps can wander in
// the right frame too. Where the second pass looks no better, the first one's
// codes and lag are taken back, unless the first pass ended on a rail.
//
// The trims keep moving with the taps from the first block. A DC error larger
// than the residual would otherwise fix every decision's sign and stall the
// taps.
// The final pass ends on the mean of each tap's codes over its last
// 2^FINAL_SHIFT updates, which takes out the search's dither. Rail time-outs
// end the search in the final pass only, as taps lean on their rails while
// the others are still far away.
//
// Near mid-bit phases the median sample has no neighbour for several trim
// steps below it, and a trim that follows the balance while the taps dither
// wanders across that gap. The trims therefore get TRIM_UPDATES more blocks
// of their own at the final codes, without dither.

module winbidi_echo_cal
  import winbidi_count_pkg::*;
#(
  parameter int SETTLE_WORDS  = 3,
  parameter int FIRST_WORDS   = 4,
  parameter int FINAL_WORDS   = 16,
  parameter int LAG_DWELL     = 6,
  parameter int LAG_FIRST     = 8,
  parameter int LAG_COUNT     = 40,
  parameter int LAG_TRIM      = 12,
  parameter int LAG_MIN_PEAK  = 40,
  parameter int FIRST_UPDATES = 96,
  parameter int MOVE_UPDATES  = 32,
  parameter int MOVE_LIMIT    = 6,
  parameter int FINAL_SKIP    = 8,
  parameter int FINAL_SHIFT   = 5,
  parameter int RAIL_LIMIT    = 12,
  parameter int TRIM_UPDATES  = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] tx_word,
  input  logic [15:0] rx_word,
  input  logic [4:0]  pre_start,
  input  logic [5:0]  main_start,
  input  logic [5:0]  post1_start,
  input  logic [4:0]  post2_start,
  input  logic [4:0]  post3_start,
  input  logic [4:0]  post4_start,
  input  logic [4:0]  trim_even,
  input  logic [4:0]  trim_odd,
  output logic [4:0]  pre,
  output logic [5:0]  main,
  output logic [5:0]  post1,
  output logic [4:0]  post2,
  output logic [4:0]  post3,
  output logic [4:0]  post4,
  output logic [1:0]  trim_raise,
  output logic [1:0]  trim_lower,
  output logic [5:0]  threshold_even,
  output logic [5:0]  threshold_odd,
  output logic [5:0]  lag,
  output logic        retried,
  output logic        restored,
  output logic        busy,
  output logic        done,
  output logic        fail_lag,
  output logic [5:0]  fail_tap,
  output logic        fail_trim,
  output logic        update
);

  localparam int TAPS          = 6;
  localparam int PIPE          = 2;
  localparam int FINAL_UPDATES = FINAL_SKIP + (1 << FINAL_SHIFT);

  localparam logic signed [7:0] MOVE_TOP = 8'(MOVE_LIMIT);

  localparam logic [5:0]  MID_CODE  = 6'd32;
  localparam logic [15:0] EVEN_BITS = 16'h5555;
  localparam logic [15:0] ODD_BITS  = 16'haaaa;

  localparam logic [2:0] IDLE     = 3'd0;
  localparam logic [2:0] LAG      = 3'd1;
  localparam logic [2:0] FIRST    = 3'd2;
  localparam logic [2:0] FINAL    = 3'd3;
  localparam logic [2:0] FINISHED = 3'd4;
  localparam logic [2:0] TRIMS    = 3'd5;

  // tap 0 is pre, 1 main, 2 to 5 post1 to post4
  function automatic logic signed [6:0] top_code(input int tap);
    case (tap)
      0:       top_code = 7'sd15;
      1:       top_code = 7'sd63;
      2:       top_code = 7'sd31;
      default: top_code = 7'sd15;
    endcase
  endfunction

  function automatic logic signed [6:0] bottom_code(input int tap);
    case (tap)
      0:       bottom_code = -7'sd16;
      1:       bottom_code = 7'sd0;
      2:       bottom_code = -7'sd32;
      default: bottom_code = -7'sd16;
    endcase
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
  logic [21:0] window;
  logic [15:0] local_bit [TAPS + 1];
  logic [15:0] agree [TAPS];
  logic [15:0] equal [TAPS];
  logic [21:0] window_q;
  logic [15:0] rx_q;
  logic [15:0] counted;
  logic [15:0] counted_q;
  logic [4:0]  counted_ones;
  logic [4:0]  agree_ones [TAPS];
  logic [4:0]  agree_equal_ones [TAPS];
  logic [4:0]  equal_ones [TAPS];
  logic [3:0]  even_ones;
  logic [3:0]  odd_ones;
  logic signed [7:0] equal_score [TAPS];
  logic signed [7:0] word_score [TAPS];
  logic signed [5:0] even_score;
  logic signed [5:0] odd_score;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history <= '0;
    else
      history <= {tx_word, history[79:16]};
  end

  // local_bit[m] holds b(1-m) of every sample, b+1 down to b-5
  assign lag_used = (phase == LAG) ? candidate : lag;
  assign window   = history[7'd59 - 7'(lag_used) +: 22];

  always_comb begin
    for (int m = 0; m <= TAPS; m++)
      for (int i = 0; i < 16; i++)
        local_bit[m][i] = window_q[i + 6 - m];
    for (int t = 0; t < TAPS; t++) begin
      agree[t] = ~(rx_q ^ local_bit[t]) & counted_q;
      equal[t] = ~(local_bit[t] ^ local_bit[t + 1]) & counted_q;
    end
  end

  // ---------------------------------------------------------------------------
  // Word pipeline
  // ---------------------------------------------------------------------------

  // The shift to the lag, the bit counts and the sums each take a word, since
  // together they miss the word clock at the slow corner. The sums therefore
  // run PIPE words behind the control, and every settle is PIPE words longer,
  // so each block still sums the words it summed without the pipeline.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_q     <= '0;
      rx_q         <= '0;
      counted_q    <= '1;
      counted_ones <= 5'd16;
      even_ones    <= '0;
      odd_ones     <= '0;
      for (int t = 0; t < TAPS; t++) begin
        agree_ones[t]       <= '0;
        agree_equal_ones[t] <= '0;
        equal_ones[t]       <= '0;
      end
    end else begin
      window_q     <= window;
      rx_q         <= rx_word;
      counted_q    <= counted;
      counted_ones <= ones16(counted_q);
      even_ones <= ones8({rx_q[14], rx_q[12], rx_q[10], rx_q[8], rx_q[6], rx_q[4], rx_q[2], rx_q[0]});
      odd_ones  <= ones8({rx_q[15], rx_q[13], rx_q[11], rx_q[9], rx_q[7], rx_q[5], rx_q[3], rx_q[1]});
      for (int t = 0; t < TAPS; t++) begin
        agree_ones[t]       <= ones16(agree[t]);
        agree_equal_ones[t] <= ones16(agree[t] & equal[t]);
        equal_ones[t]       <= ones16(equal[t]);
      end
    end
  end

  // a word's score: agreements minus disagreements of decision and bit, over
  // every sample and again over the samples whose bit equals the older one
  always_comb begin
    for (int t = 0; t < TAPS; t++) begin
      equal_score[t] = $signed({2'b0, agree_equal_ones[t], 1'b0}) - $signed({3'b0, equal_ones[t]});
      word_score[t]  = equal_score[t] + $signed({2'b0, agree_ones[t], 1'b0}) - $signed({3'b0, counted_ones});
    end
    even_score = $signed({1'b0, even_ones, 1'b0}) - 6'sd8;
    odd_score  = $signed({1'b0, odd_ones, 1'b0}) - 6'sd8;
  end

  // ---------------------------------------------------------------------------
  // Block sums and steps
  // ---------------------------------------------------------------------------

  logic signed [6:0]  code [TAPS];
  logic signed [6:0]  next_code [TAPS];
  logic signed [12:0] code_sum [TAPS];
  logic signed [12:0] rounded [TAPS];
  logic signed [9:0]  total [TAPS];
  logic [TAPS-1:0]    pushing;
  logic [TAPS-1:0]    on_rail;
  logic [TAPS-1:0]    moved;
  logic signed [6:0]  snapshot [TAPS];
  logic signed [6:0]  saved [TAPS];
  logic               saved_rail;
  logic               sweep;
  logic               unsettled;
  logic [5:0]         lag_saved;
  logic signed [7:0]  move [TAPS];
  logic signed [9:0]  level_even;
  logic signed [9:0]  level_odd;
  logic [4:0]         settle;
  logic [4:0]         words;
  logic [7:0]         updates;
  logic [4:0]         block_words;
  logic [3:0]         rail_count [TAPS];
  logic [3:0]         rail_trim_even;
  logic [3:0]         rail_trim_odd;
  logic [5:0]         lag_other;
  logic               measuring;
  logic               failed;
  logic               pass_end;
  logic               rounding;
  logic               unsettled_q;
  logic               on_rail_q;
  logic               dither_odd;
  logic               even_plain;
  logic               odd_plain;
  logic [3:0]         dither_step;
  logic [5:0]         dither_code;

  assign block_words = (phase == FINAL || phase == TRIMS) ? 5'(FINAL_WORDS) : 5'(FIRST_WORDS);
  assign measuring   = busy && settle == '0 && words != block_words;
  assign failed      = fail_trim || fail_tap != '0;
  assign unsettled   = on_rail != '0 || moved != '0;
  assign even_plain  = phase != FINAL || dither_odd;
  assign odd_plain   = phase != FINAL || !dither_odd;
  assign counted     = (phase != FINAL) ? '1 : dither_odd ? ODD_BITS : EVEN_BITS;
  // 17 to 47 in steps of 2
  assign dither_code = {dither_step[3], ~dither_step[3], dither_step[2:0], 1'b1};

  assign pre   = code[0][4:0];
  assign main  = code[1][5:0];
  assign post1 = code[2][5:0];
  assign post2 = code[3][4:0];
  assign post3 = code[4][4:0];
  assign post4 = code[5][4:0];

  // one code a block
  always_comb begin
    for (int t = 0; t < TAPS; t++) begin
      rounded[t]   = code_sum[t] + (13'sd1 <<< (FINAL_SHIFT - 1));
      next_code[t] = code[t];
      if (total[t] > 0 && code[t] != top_code(t))
        next_code[t] = code[t] + 7'sd1;
      else if (total[t] < 0 && code[t] != bottom_code(t))
        next_code[t] = code[t] - 7'sd1;
      pushing[t] = (total[t] > 0 && code[t] == top_code(t)) || (total[t] < 0 && code[t] == bottom_code(t));
      on_rail[t] = next_code[t] == top_code(t) || next_code[t] == bottom_code(t);
      move[t]    = 8'(next_code[t]) - 8'(snapshot[t]);
      moved[t]   = move[t] > MOVE_TOP || move[t] < -MOVE_TOP;
    end
  end

  // ---------------------------------------------------------------------------
  // Lag search
  // ---------------------------------------------------------------------------

  logic [9:0] best_peak;
  logic [5:0] best_lag;
  logic [9:0] candidate_peak;
  logic [9:0] final_peak;
  logic [5:0] final_lag;

  assign candidate_peak = magnitude(total[1]);

  always_comb begin
    if (candidate_peak > best_peak) begin
      final_peak = candidate_peak;
      final_lag  = candidate;
    end else begin
      final_peak = best_peak;
      final_lag  = best_lag;
    end
  end

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      settle         <= '0;
      words          <= '0;
      updates        <= '0;
      candidate      <= '0;
      level_even     <= '0;
      level_odd      <= '0;
      best_peak      <= '0;
      best_lag       <= '0;
      lag_other      <= '0;
      lag_saved      <= '0;
      saved_rail     <= 1'b0;
      sweep          <= 1'b0;
      rail_trim_even <= '0;
      rail_trim_odd  <= '0;
      for (int t = 0; t < TAPS; t++) begin
        total[t]      <= '0;
        rail_count[t] <= '0;
        code_sum[t]   <= '0;
        snapshot[t]   <= '0;
        saved[t]      <= '0;
        code[t]       <= (t == 1) ? 7'sd32 : 7'sd0;
      end
      trim_raise <= '0;
      trim_lower <= '0;
      lag        <= '0;
      retried    <= 1'b0;
      restored   <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      fail_lag   <= 1'b0;
      fail_tap   <= '0;
      fail_trim  <= 1'b0;
      update     <= 1'b0;
      pass_end   <= 1'b0;
      rounding   <= 1'b0;
      unsettled_q <= 1'b0;
      on_rail_q  <= 1'b0;

      dither_odd     <= 1'b0;
      dither_step    <= '0;
      threshold_even <= MID_CODE;
      threshold_odd  <= MID_CODE;
    end else begin
      update     <= 1'b0;
      pass_end   <= 1'b0;
      rounding   <= 1'b0;
      trim_raise <= '0;
      trim_lower <= '0;

      if (start) begin
        // lag search with every tap at zero, so the echo stands alone
        phase          <= LAG;
        settle         <= 5'(SETTLE_WORDS + PIPE);
        words          <= '0;
        updates        <= '0;
        candidate      <= 6'(LAG_FIRST);
        level_even     <= '0;
        level_odd      <= '0;
        best_peak      <= '0;
        best_lag       <= 6'(LAG_FIRST);
        lag_other      <= '0;
        lag_saved      <= '0;
        saved_rail     <= 1'b0;
        sweep          <= 1'b0;
        rail_trim_even <= '0;
        rail_trim_odd  <= '0;
        for (int t = 0; t < TAPS; t++) begin
          total[t]      <= '0;
          rail_count[t] <= '0;
          code_sum[t]   <= '0;
          snapshot[t]   <= '0;
          saved[t]      <= '0;
          code[t]       <= '0;
        end
        retried    <= 1'b0;
        restored   <= 1'b0;
        dither_odd <= 1'b0;
        busy       <= 1'b1;
        done       <= 1'b0;
        fail_lag   <= 1'b0;
        fail_tap   <= '0;
        fail_trim  <= 1'b0;
      end else if (busy && settle != '0) begin
        settle <= settle - 5'd1;
      end else if (busy && phase == LAG) begin
        if (words != 5'(LAG_DWELL)) begin
          total[1]   <= total[1] + 10'(word_score[1] - equal_score[1]);
          level_even <= level_even + 10'(even_score);
          level_odd  <= level_odd + 10'(odd_score);
          words      <= words + 5'd1;
        end else begin
          // candidate finished
          if (sweep && candidate_peak > best_peak) begin
            best_peak <= candidate_peak;
            best_lag  <= candidate;
          end
          total[1]      <= '0;
          words         <= '0;
          level_even    <= '0;
          level_odd     <= '0;
          trim_raise[0] <= level_even > 0 && trim_even != 5'd31;
          trim_lower[0] <= level_even < 0 && trim_even != 5'd0;
          trim_raise[1] <= level_odd > 0 && trim_odd != 5'd31;
          trim_lower[1] <= level_odd < 0 && trim_odd != 5'd0;
          candidate     <= candidate + 6'd1;
          settle        <= 5'(PIPE);
          if (candidate == 6'(LAG_FIRST + LAG_TRIM - 1) && !sweep) begin
            sweep     <= 1'b1;
            candidate <= 6'(LAG_FIRST);
          end else if (candidate == 6'(LAG_FIRST + LAG_COUNT - 1)) begin
            lag       <= final_lag + 6'd1;
            lag_other <= final_lag;
            code[0]   <= $signed({{2{pre_start[4]}}, pre_start});
            code[1]   <= $signed({1'b0, main_start});
            code[2]   <= $signed({post1_start[5], post1_start});
            code[3]   <= $signed({{2{post2_start[4]}}, post2_start});
            code[4]   <= $signed({{2{post3_start[4]}}, post3_start});
            code[5]   <= $signed({{2{post4_start[4]}}, post4_start});
            phase     <= FIRST;
            settle    <= 5'(SETTLE_WORDS + PIPE);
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
          for (int t = 0; t < TAPS; t++)
            total[t] <= total[t] + 10'(word_score[t]);
          level_even <= level_even + 10'(even_score);
          level_odd  <= level_odd + 10'(odd_score);
          words      <= words + 5'd1;
        end else begin
          // one sign-sign update of every tap and trim
          update     <= 1'b1;
          updates    <= updates + 8'd1;
          words      <= '0;
          settle     <= 5'(SETTLE_WORDS + PIPE);
          level_even <= '0;
          level_odd  <= '0;

          for (int t = 0; t < TAPS; t++) begin
            total[t] <= '0;
            if (phase != TRIMS)
              code[t] <= next_code[t];
            if (phase == FIRST && updates == 8'(FIRST_UPDATES - MOVE_UPDATES - 1))
              snapshot[t] <= next_code[t];
            if (phase == FINAL) begin
              if (updates >= 8'(FINAL_SKIP))
                code_sum[t] <= code_sum[t] + 13'(next_code[t]);
              if (pushing[t]) begin
                rail_count[t] <= rail_count[t] + 4'd1;
                if (rail_count[t] == 4'(RAIL_LIMIT - 1))
                  fail_tap[t] <= 1'b1;
              end else begin
                rail_count[t] <= '0;
              end
            end
          end

          // more ones than zeros means the level sits below the mean
          trim_raise[0] <= level_even > 0 && trim_even != 5'd31 && even_plain;
          trim_lower[0] <= level_even < 0 && trim_even != 5'd0 && even_plain;
          trim_raise[1] <= level_odd > 0 && trim_odd != 5'd31 && odd_plain;
          trim_lower[1] <= level_odd < 0 && trim_odd != 5'd0 && odd_plain;
          if (phase == FINAL) begin
            dither_odd <= !dither_odd;
            if (even_plain && ((level_even > 0 && trim_even == 5'd31) || (level_even < 0 && trim_even == 5'd0))) begin
              rail_trim_even <= rail_trim_even + 4'd1;
              if (rail_trim_even == 4'(RAIL_LIMIT - 1))
                fail_trim <= 1'b1;
            end else if (even_plain) begin
              rail_trim_even <= '0;
            end
            if (odd_plain && ((level_odd > 0 && trim_odd == 5'd31) || (level_odd < 0 && trim_odd == 5'd0))) begin
              rail_trim_odd <= rail_trim_odd + 4'd1;
              if (rail_trim_odd == 4'(RAIL_LIMIT - 1))
                fail_trim <= 1'b1;
            end else if (odd_plain) begin
              rail_trim_odd <= '0;
            end
          end

          // next pass
          if (phase == FIRST && updates == 8'(FIRST_UPDATES - 1)) begin
            updates  <= '0;
            pass_end <= 1'b1;
          end else if (phase == FINAL && updates == 8'(FINAL_UPDATES - 1)) begin
            rounding <= 1'b1;
          end else if (phase == TRIMS && updates == 8'(TRIM_UPDATES - 1)) begin
            phase <= FINISHED;
            busy  <= 1'b0;
            done  <= 1'b1;
          end
        end
      end

      // The first pass is judged a word after its last update, on that
      // update's codes and flags, to keep the judgement off the update's path.
      // The settle starts again from the change.
      unsettled_q <= unsettled;
      on_rail_q   <= on_rail != '0;
      if (pass_end && !start) begin
        settle <= 5'(SETTLE_WORDS + PIPE);
        if (unsettled_q && !retried && lag != lag_other) begin
          lag        <= lag_other;
          lag_saved  <= lag;
          retried    <= 1'b1;
          saved_rail <= on_rail_q;
          for (int t = 0; t < TAPS; t++)
            saved[t] <= code[t];
          code[0] <= $signed({{2{pre_start[4]}}, pre_start});
          code[1] <= $signed({1'b0, main_start});
          code[2] <= $signed({post1_start[5], post1_start});
          code[3] <= $signed({{2{post2_start[4]}}, post2_start});
          code[4] <= $signed({{2{post3_start[4]}}, post3_start});
          code[5] <= $signed({{2{post4_start[4]}}, post4_start});
        end else begin
          phase <= FINAL;
          if (unsettled_q && retried && !saved_rail) begin
            lag      <= lag_saved;
            restored <= 1'b1;
            for (int t = 0; t < TAPS; t++)
              code[t] <= saved[t];
          end
        end
      end

      // The final pass ends a word after its last update, on the mean of its
      // codes rounded half up, once code_sum holds that update's codes.
      if (rounding && !start) begin
        for (int t = 0; t < TAPS; t++)
          code[t] <= 7'(rounded[t] >>> FINAL_SHIFT);
        phase   <= TRIMS;
        updates <= '0;
        settle  <= 5'(SETTLE_WORDS + PIPE);
      end

      // a rail time-out ends the search
      if (busy && !start && failed) begin
        phase <= FINISHED;
        busy  <= 1'b0;
        done  <= 1'b1;
      end

      // threshold dither of the final pass
      dither_step    <= dither_step + 4'd1;
      threshold_even <= MID_CODE;
      threshold_odd  <= MID_CODE;
      if (busy && phase == FINAL && !start) begin
        if (dither_odd)
          threshold_odd <= dither_code;
        else
          threshold_even <= dither_code;
      end
    end
  end

endmodule
