// ==============================================================================
// winbidi_logic.sv         logic of one lane end
// ==============================================================================

// Both ends use this module. role is tied low at the leader and high at the
// follower.

module winbidi_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        role,
  input  logic        bias_ready,
  input  logic        far_clock_seen,
  input  logic [15:0] rx_word,
  input  logic [3:0]  reg_address,
  input  logic        reg_write,
  input  logic [15:0] reg_write_data,
  output logic [15:0] reg_read_data,
  output logic [15:0] tx_word,
  output logic        tx_enable,
  output logic        replica_enable,
  output logic        clock_forward_enable,
  output logic [4:0]  pre,
  output logic [5:0]  main,
  output logic [5:0]  post1,
  output logic [4:0]  post2,
  output logic [4:0]  post3,
  output logic [4:0]  post4,
  output logic [7:0]  dc_code,
  output logic [4:0]  trim_even,
  output logic [4:0]  trim_odd,
  output logic [5:0]  threshold_even,
  output logic [5:0]  threshold_odd,
  output logic [3:0]  state,
  output logic        error,
  output logic        echo_update
);

  localparam logic [6:0] LEADER_SEED   = 7'h7f;
  localparam logic [6:0] FOLLOWER_SEED = 7'h35;
  localparam logic [3:0] ERROR_STATE   = 4'd15;

  logic [1:0]  far_clock_sync;
  logic [15:0] rx_q;
  logic [15:0] generated;

  logic        generator_load;
  logic        dc_start, dc_busy, dc_done, dc_fail, dc_load;
  logic [7:0]  dc_load_code;
  logic        offset_start, offset_busy, offset_done, offset_fail_even, offset_fail_odd;
  logic        echo_start, echo_busy, echo_done, echo_fail_lag, echo_fail_trim, retried, restored;
  logic [5:0]  echo_fail_tap;
  logic [1:0]  trim_raise, trim_lower;
  logic [5:0]  lag;
  logic        checker_enable, checker_hold, checker_count, clear_errors, locked;
  logic [15:0] error_bits, errors_even, errors_odd;
  logic        margin_start, margin_busy, margin_done;
  logic [5:0]  low_even, high_even, low_odd, high_odd;
  logic [5:0]  scan_threshold_even, scan_threshold_odd, echo_threshold_even, echo_threshold_odd;
  logic        found_even, found_odd;
  logic [17:0] faults;
  logic [4:0]  pre_start, post2_start, post3_start, post4_start;
  logic [5:0]  main_start, post1_start;

  // ---------------------------------------------------------------------------
  // Inputs
  // ---------------------------------------------------------------------------

  // The clock detector comes from the far die, so it is synchronised.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      far_clock_sync <= '0;
      rx_q           <= '0;
    end else begin
      far_clock_sync <= {far_clock_sync[0], far_clock_seen};
      rx_q           <= rx_word;
    end
  end

  // ---------------------------------------------------------------------------
  // Blocks
  // ---------------------------------------------------------------------------

  winbidi_sequencer sequencer (
    .clk, .rst_n, .role,
    .far_clock            (far_clock_sync[1]),
    .bias_ready,
    .dc_done, .dc_fail,
    .offset_done, .offset_fail_even, .offset_fail_odd,
    .echo_done, .echo_fail_lag, .echo_fail_tap, .echo_fail_trim,
    .locked, .margin_done,
    .state, .generator_load, .tx_enable, .clock_forward_enable,
    .dc_start, .offset_start, .echo_start,
    .checker_enable, .checker_hold, .checker_count,
    .margin_start, .faults
  );

  winbidi_prbs7_gen prbs_generator (
    .clk, .rst_n,
    .load    (generator_load),
    .seed    (role ? FOLLOWER_SEED : LEADER_SEED),
    .advance (tx_enable),
    .word    (generated)
  );

  winbidi_prbs7_check prbs_checker (
    .clk, .rst_n,
    .enable (checker_enable),
    .hold   (checker_hold),
    .count  (checker_count),
    .clear  (clear_errors),
    .word   (rx_q),
    .locked, .error_bits, .errors_even, .errors_odd
  );

  winbidi_dc_cal #(.SETTLE_WORDS (3)) dc_cal (
    .clk, .rst_n,
    .start     (dc_start),
    .word      (rx_q),
    .load      (dc_load),
    .load_code (dc_load_code),
    .code      (dc_code),
    .busy      (dc_busy),
    .done      (dc_done),
    .fail      (dc_fail)
  );

  winbidi_offset_cal offset_cal (
    .clk, .rst_n,
    .start     (offset_start),
    .word      (rx_q),
    .trim_raise, .trim_lower,
    .trim_even, .trim_odd,
    .busy      (offset_busy),
    .done      (offset_done),
    .fail_even (offset_fail_even),
    .fail_odd  (offset_fail_odd)
  );

  winbidi_echo_cal echo_cal (
    .clk, .rst_n,
    .start       (echo_start),
    .tx_word,
    .rx_word     (rx_q),
    .pre_start, .main_start, .post1_start, .post2_start, .post3_start, .post4_start,
    .trim_even, .trim_odd,
    .pre, .main, .post1, .post2, .post3, .post4,
    .trim_raise, .trim_lower,
    .threshold_even (echo_threshold_even),
    .threshold_odd  (echo_threshold_odd),
    .lag, .retried, .restored,
    .busy        (echo_busy),
    .done        (echo_done),
    .fail_lag    (echo_fail_lag),
    .fail_tap    (echo_fail_tap),
    .fail_trim   (echo_fail_trim),
    .update      (echo_update)
  );

  winbidi_margin_scan margin_scan (
    .clk, .rst_n,
    .start      (margin_start),
    .error_bits,
    .threshold_even (scan_threshold_even),
    .threshold_odd  (scan_threshold_odd),
    .busy       (margin_busy),
    .done       (margin_done),
    .low_even, .high_even, .found_even,
    .low_odd, .high_odd, .found_odd
  );

  winbidi_registers registers (
    .clk, .rst_n,
    .address    (reg_address),
    .write      (reg_write),
    .write_data (reg_write_data),
    .read_data  (reg_read_data),
    .pre, .main, .post1, .post2, .post3, .post4,
    .trim_even, .trim_odd, .dc_code,
    .state, .role, .locked, .lag, .retried, .restored, .faults,
    .errors_even, .errors_odd,
    .low_even, .high_even, .found_even,
    .low_odd, .high_odd, .found_odd,
    .update     (echo_update),
    .pre_start, .main_start, .post1_start, .post2_start, .post3_start, .post4_start,
    .dc_load, .dc_load_code,
    .clear_errors
  );

  // ---------------------------------------------------------------------------
  // Outputs
  // ---------------------------------------------------------------------------

  assign tx_word        = tx_enable ? generated : 16'd0;
  assign replica_enable = tx_enable;
  assign error          = state == ERROR_STATE;
  assign threshold_even = echo_busy ? echo_threshold_even : scan_threshold_even;
  assign threshold_odd  = echo_busy ? echo_threshold_odd : scan_threshold_odd;

endmodule
