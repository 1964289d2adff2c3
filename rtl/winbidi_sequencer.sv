// ==============================================================================
// winbidi_sequencer.sv     bring-up sequence of one end with time-outs
// ==============================================================================

// Both ends run the same schedule of windows, counted in words from their own
// start. The follower starts when it sees the leader's forwarded clock, so the
// two schedules are apart by at most the reset skew (32 words) plus the clock
// detector's latency. Calibration waits GUARD_WORDS into a window and must end
// GUARD_WORDS before its close, which keeps every window clear of the far end.
//
// The DC-offset search gets a window for each end, although both ends are
// idle in both, because a trial code far from the balance pulls the front
// end's input and so moves the far end's pad.
//
// A state that waits on a block ends in ERROR when its count runs out. ERROR
// holds until reset, with the cause in faults.

module winbidi_sequencer #(
  parameter int GUARD_WORDS    = 48,
  parameter int WAIT_WORDS     = 512,
  parameter int BIAS_WORDS     = 64,
  parameter int DC_WORDS       = 224,
  parameter int OFFSET_WORDS   = 192,
  parameter int ECHO_WORDS     = 3600,
  parameter int PREAMBLE_WORDS = 96,
  parameter int LOCK_WORDS     = 128,
  parameter int MARGIN_WORDS   = 832,
  parameter int SETTLE_WORDS   = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        role,
  input  logic        far_clock,
  input  logic        bias_ready,
  input  logic        dc_done,
  input  logic        dc_fail,
  input  logic        offset_done,
  input  logic        offset_fail_even,
  input  logic        offset_fail_odd,
  input  logic        echo_done,
  input  logic        echo_fail_lag,
  input  logic [5:0]  echo_fail_tap,
  input  logic        echo_fail_trim,
  input  logic        locked,
  input  logic        margin_done,
  output logic [3:0]  state,
  output logic        generator_load,
  output logic        tx_enable,
  output logic        clock_forward_enable,
  output logic        dc_start,
  output logic        offset_start,
  output logic        echo_start,
  output logic        checker_enable,
  output logic        checker_hold,
  output logic        checker_count,
  output logic        margin_start,
  output logic [17:0] faults
);

  // ---------------------------------------------------------------------------
  // States and faults
  // ---------------------------------------------------------------------------

  localparam logic       LEADER = 1'b0;

  localparam logic [3:0] RESET             = 4'd0;
  localparam logic [3:0] WAIT_CLOCK        = 4'd1;
  localparam logic [3:0] BIAS              = 4'd2;
  localparam logic [3:0] OFFSET            = 4'd3;
  localparam logic [3:0] ECHO_LEADER       = 4'd4;
  localparam logic [3:0] ECHO_FOLLOWER     = 4'd5;
  localparam logic [3:0] PREAMBLE_LEADER   = 4'd6;
  localparam logic [3:0] PREAMBLE_FOLLOWER = 4'd7;
  localparam logic [3:0] LOCK              = 4'd8;
  localparam logic [3:0] MARGIN            = 4'd9;
  localparam logic [3:0] RUN               = 4'd10;
  localparam logic [3:0] DC_LEADER         = 4'd11;
  localparam logic [3:0] DC_FOLLOWER       = 4'd12;
  localparam logic [3:0] ERROR             = 4'd15;

  localparam int NO_FAR_CLOCK   = 0;
  localparam int NO_BIAS        = 1;
  localparam int OFFSET_EVEN    = 2;
  localparam int OFFSET_ODD     = 3;
  localparam int OFFSET_TIMEOUT = 4;
  localparam int ECHO_LAG       = 5;
  localparam int ECHO_TIMEOUT   = 6;
  localparam int LOCK_TIMEOUT   = 7;
  localparam int MARGIN_TIMEOUT = 8;
  localparam int ECHO_TRIM      = 9;
  localparam int ECHO_TAP       = 10;   // pre, main, post1 to post4 in bits 10 to 15
  localparam int DC_RANGE       = 16;
  localparam int DC_TIMEOUT     = 17;

  logic [15:0] count;
  logic [3:0]  next_state;
  logic [17:0] new_faults;
  logic        own_window;

  assign own_window = (state == ECHO_LEADER || state == PREAMBLE_LEADER || state == DC_LEADER)
                      ? (role == LEADER)
                    : (state == ECHO_FOLLOWER || state == PREAMBLE_FOLLOWER || state == DC_FOLLOWER)
                      ? (role != LEADER)
                    : 1'b0;

  // ---------------------------------------------------------------------------
  // Next state
  // ---------------------------------------------------------------------------

  always_comb begin
    next_state = state;
    new_faults = '0;

    case (state)
      RESET:
        next_state = WAIT_CLOCK;

      WAIT_CLOCK:
        if (role == LEADER || far_clock)
          next_state = BIAS;
        else if (count == 16'(WAIT_WORDS - 1))
          new_faults[NO_FAR_CLOCK] = 1'b1;

      BIAS:
        if (count == 16'(BIAS_WORDS - 1)) begin
          new_faults[NO_BIAS]      = !bias_ready;
          new_faults[NO_FAR_CLOCK] = !far_clock;
          next_state = DC_LEADER;
        end

      DC_LEADER, DC_FOLLOWER: begin
        if (own_window) begin
          if (dc_done)
            new_faults[DC_RANGE] = dc_fail;
          else if (count == 16'(DC_WORDS - GUARD_WORDS - 1))
            new_faults[DC_TIMEOUT] = 1'b1;
        end
        if (count == 16'(DC_WORDS - 1))
          next_state = (state == DC_LEADER) ? DC_FOLLOWER : OFFSET;
      end

      OFFSET: begin
        if (offset_done) begin
          new_faults[OFFSET_EVEN] = offset_fail_even;
          new_faults[OFFSET_ODD]  = offset_fail_odd;
        end else if (count == 16'(OFFSET_WORDS - GUARD_WORDS - 1)) begin
          new_faults[OFFSET_TIMEOUT] = 1'b1;
        end
        if (count == 16'(OFFSET_WORDS - 1))
          next_state = ECHO_LEADER;
      end

      ECHO_LEADER, ECHO_FOLLOWER: begin
        if (own_window) begin
          if (echo_done) begin
            new_faults[ECHO_LAG]      = echo_fail_lag;
            new_faults[ECHO_TRIM]     = echo_fail_trim;
            new_faults[ECHO_TAP +: 6] = echo_fail_tap;
          end else if (count == 16'(ECHO_WORDS - GUARD_WORDS - 1)) begin
            new_faults[ECHO_TIMEOUT] = 1'b1;
          end
        end
        if (count == 16'(ECHO_WORDS - 1))
          next_state = (state == ECHO_LEADER) ? ECHO_FOLLOWER : PREAMBLE_LEADER;
      end

      PREAMBLE_LEADER, PREAMBLE_FOLLOWER:
        if (count == 16'(PREAMBLE_WORDS - 1))
          next_state = (state == PREAMBLE_LEADER) ? PREAMBLE_FOLLOWER : LOCK;

      LOCK:
        if (locked && count > 16'(GUARD_WORDS))
          next_state = MARGIN;
        else if (count == 16'(LOCK_WORDS - 1))
          new_faults[LOCK_TIMEOUT] = 1'b1;

      MARGIN:
        if (margin_done && count != '0)
          next_state = RUN;
        else if (count == 16'(MARGIN_WORDS - 1))
          new_faults[MARGIN_TIMEOUT] = 1'b1;

      RUN:
        next_state = RUN;

      default:
        next_state = ERROR;
    endcase

    if (new_faults != '0)
      next_state = ERROR;
  end

  // ---------------------------------------------------------------------------
  // State, count and faults
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= RESET;
      count  <= '0;
      faults <= '0;
    end else begin
      state  <= next_state;
      count  <= (next_state != state) ? 16'd0 : count + 16'd1;
      faults <= faults | new_faults;
    end
  end

  // ---------------------------------------------------------------------------
  // Controls
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      generator_load       <= 1'b0;
      tx_enable            <= 1'b0;
      clock_forward_enable <= 1'b0;
      dc_start             <= 1'b0;
      offset_start         <= 1'b0;
      echo_start           <= 1'b0;
      checker_enable       <= 1'b0;
      checker_hold         <= 1'b0;
      checker_count        <= 1'b0;
      margin_start         <= 1'b0;
    end else begin
      generator_load       <= next_state == WAIT_CLOCK && state == RESET;
      clock_forward_enable <= next_state != RESET && next_state != ERROR
                              && (role == LEADER || next_state != WAIT_CLOCK);
      dc_start             <= own_window && (state == DC_LEADER || state == DC_FOLLOWER)
                              && count == 16'(GUARD_WORDS - 1);
      offset_start         <= state == OFFSET && count == 16'(GUARD_WORDS - 1);
      echo_start           <= own_window && (state == ECHO_LEADER || state == ECHO_FOLLOWER)
                              && count == 16'(GUARD_WORDS - 1);
      margin_start         <= state == LOCK && next_state == MARGIN;
      checker_hold         <= next_state == MARGIN;
      // The last scan codes are still in the receive pipeline as RUN begins.
      checker_count        <= next_state == RUN && state == RUN && count >= 16'(SETTLE_WORDS);
      checker_enable       <= (state == LOCK && count >= 16'(GUARD_WORDS - 1) && next_state != ERROR)
                              || next_state == MARGIN || next_state == RUN;

      case (next_state)
        ECHO_LEADER, PREAMBLE_LEADER:     tx_enable <= role == LEADER;
        ECHO_FOLLOWER, PREAMBLE_FOLLOWER: tx_enable <= role != LEADER;
        LOCK, MARGIN, RUN:                tx_enable <= 1'b1;
        default:                          tx_enable <= 1'b0;
      endcase
    end
  end

endmodule
