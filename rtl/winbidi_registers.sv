// ==============================================================================
// winbidi_registers.sv     register block of one end
// ==============================================================================

module winbidi_registers (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  address,
  input  logic        write,
  input  logic [15:0] write_data,
  output logic [15:0] read_data,

  input  logic [4:0]  pre,
  input  logic [5:0]  main,
  input  logic [5:0]  post1,
  input  logic [4:0]  post2,
  input  logic [4:0]  post3,
  input  logic [4:0]  post4,
  input  logic [4:0]  trim_even,
  input  logic [4:0]  trim_odd,
  input  logic [7:0]  dc_code,
  input  logic [3:0]  state,
  input  logic        role,
  input  logic        locked,
  input  logic [5:0]  lag,
  input  logic        retried,
  input  logic        restored,
  input  logic [17:0] faults,
  input  logic [15:0] errors_even,
  input  logic [15:0] errors_odd,
  input  logic [5:0]  low_even,
  input  logic [5:0]  high_even,
  input  logic        found_even,
  input  logic [5:0]  low_odd,
  input  logic [5:0]  high_odd,
  input  logic        found_odd,
  input  logic        update,

  output logic [4:0]  pre_start,
  output logic [5:0]  main_start,
  output logic [5:0]  post1_start,
  output logic [4:0]  post2_start,
  output logic [4:0]  post3_start,
  output logic [4:0]  post4_start,
  output logic        dc_load,
  output logic [7:0]  dc_load_code,
  output logic        clear_errors
);

  // ---------------------------------------------------------------------------
  // Addresses and fields
  // ---------------------------------------------------------------------------

  // Only the start codes, DC_OFFSET and CONTROL take writes. A write to
  // DC_OFFSET loads the front end's code at once, and the DC-offset search
  // overwrites it at bring-up. Unused bits and addresses read as 0. Signed
  // codes are two's complement in their own width.
  localparam logic [3:0] START_LOW   = 4'h0;   // pre 4:0, main 10:5, post2 15:11
  localparam logic [3:0] START_HIGH  = 4'h1;   // post1 5:0, post3 10:6, post4 15:11
  localparam logic [3:0] CODES_LOW   = 4'h2;   // pre 4:0, main 10:5, post2 15:11
  localparam logic [3:0] CODES_HIGH  = 4'h3;   // post1 5:0, post3 10:6, post4 15:11
  localparam logic [3:0] TRIMS       = 4'h4;   // trim_even 4:0, trim_odd 9:5
  localparam logic [3:0] STATUS      = 4'h5;   // state 3:0, role 4, locked 5, lag 11:6, retried 12, restored 13
  localparam logic [3:0] FAULTS      = 4'h6;   // sequencer fault bits 15:0
  localparam logic [3:0] ERRORS_EVEN = 4'h7;   // error count 15:0
  localparam logic [3:0] ERRORS_ODD  = 4'h8;   // error count 15:0
  localparam logic [3:0] MARGIN_EVEN = 4'h9;   // low 5:0, high 11:6, found 12
  localparam logic [3:0] MARGIN_ODD  = 4'ha;   // low 5:0, high 11:6, found 12
  localparam logic [3:0] UPDATES     = 4'hb;   // echo updates 15:0, saturating
  localparam logic [3:0] CONTROL     = 4'hc;   // bit 0 clears the error counts
  localparam logic [3:0] DC_OFFSET   = 4'hd;   // code 7:0, sequencer fault bits 17:16 in 9:8

  logic [15:0] updates;

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pre_start    <= '0;
      main_start   <= 6'd32;
      post1_start  <= '0;
      post2_start  <= '0;
      post3_start  <= '0;
      post4_start  <= '0;
      clear_errors <= 1'b0;
      dc_load      <= 1'b0;
      dc_load_code <= '0;
      updates      <= '0;
    end else begin
      clear_errors <= write && address == CONTROL && write_data[0];
      dc_load      <= write && address == DC_OFFSET;
      if (write && address == DC_OFFSET)
        dc_load_code <= write_data[7:0];
      if (write && address == START_LOW) begin
        pre_start   <= write_data[4:0];
        main_start  <= write_data[10:5];
        post2_start <= write_data[15:11];
      end
      if (write && address == START_HIGH) begin
        post1_start <= write_data[5:0];
        post3_start <= write_data[10:6];
        post4_start <= write_data[15:11];
      end
      if (update && updates != 16'hffff)
        updates <= updates + 16'd1;
    end
  end

  // ---------------------------------------------------------------------------
  // Reads
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      read_data <= '0;
    end else begin
      case (address)
        START_LOW:   read_data <= {post2_start, main_start, pre_start};
        START_HIGH:  read_data <= {post4_start, post3_start, post1_start};
        CODES_LOW:   read_data <= {post2, main, pre};
        CODES_HIGH:  read_data <= {post4, post3, post1};
        TRIMS:       read_data <= {6'd0, trim_odd, trim_even};
        STATUS:      read_data <= {2'd0, restored, retried, lag, locked, role, state};
        FAULTS:      read_data <= faults[15:0];
        ERRORS_EVEN: read_data <= errors_even;
        ERRORS_ODD:  read_data <= errors_odd;
        MARGIN_EVEN: read_data <= {3'd0, found_even, high_even, low_even};
        MARGIN_ODD:  read_data <= {3'd0, found_odd, high_odd, low_odd};
        UPDATES:     read_data <= updates;
        DC_OFFSET:   read_data <= {6'd0, faults[17:16], dc_code};
        default:     read_data <= '0;
      endcase
    end
  end

endmodule
