// ==============================================================================
// logic_bench.sv           both lane ends for the cocotb testbench
// ==============================================================================

`timescale 1ns / 1ps

module logic_bench (
  input  logic        clk,
  input  logic        rst_n_a,
  input  logic        rst_n_b,
  input  logic        bias_ready,
  input  logic [15:0] rx_word_a,
  input  logic [15:0] rx_word_b,
  input  logic [3:0]  reg_address_a,
  input  logic        reg_write_a,
  input  logic [15:0] reg_write_data_a,
  input  logic [3:0]  reg_address_b,
  input  logic        reg_write_b,
  input  logic [15:0] reg_write_data_b
);

  logic clock_forward_a;
  logic clock_forward_b;

  // end a leads, end b follows
  winbidi_logic end_a (
    .clk, .rst_n (rst_n_a), .role (1'b0), .bias_ready,
    .far_clock_seen       (clock_forward_b),
    .rx_word              (rx_word_a),
    .reg_address          (reg_address_a),
    .reg_write            (reg_write_a),
    .reg_write_data       (reg_write_data_a),
    .reg_read_data        (),
    .tx_word              (),
    .tx_enable            (),
    .replica_enable       (),
    .clock_forward_enable (clock_forward_a),
    .pre (), .main (), .post1 (), .post2 (), .post3 (), .post4 (), .dc_code (),
    .trim_even (), .trim_odd (),
    .threshold_even (), .threshold_odd (), .state (), .error (), .echo_update ()
  );

  winbidi_logic end_b (
    .clk, .rst_n (rst_n_b), .role (1'b1), .bias_ready,
    .far_clock_seen       (clock_forward_a),
    .rx_word              (rx_word_b),
    .reg_address          (reg_address_b),
    .reg_write            (reg_write_b),
    .reg_write_data       (reg_write_data_b),
    .reg_read_data        (),
    .tx_word              (),
    .tx_enable            (),
    .replica_enable       (),
    .clock_forward_enable (clock_forward_b),
    .pre (), .main (), .post1 (), .post2 (), .post3 (), .post4 (), .dc_code (),
    .trim_even (), .trim_odd (),
    .threshold_even (), .threshold_odd (), .state (), .error (), .echo_update ()
  );

endmodule
