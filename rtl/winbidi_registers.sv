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

  input  logic [4:0]  gain,
  input  logic [3:0]  post,
  input  logic [4:0]  trim_even,
  input  logic [4:0]  trim_odd,
  input  logic [3:0]  state,
  input  logic        role,
  input  logic        locked,
  input  logic [5:0]  lag,
  input  logic [10:0] faults,
  input  logic [15:0] errors_even,
  input  logic [15:0] errors_odd,
  input  logic [5:0]  low_even,
  input  logic [5:0]  high_even,
  input  logic        found_even,
  input  logic [5:0]  low_odd,
  input  logic [5:0]  high_odd,
  input  logic        found_odd,
  input  logic        update,

  output logic [4:0]  gain_start,
  output logic [3:0]  post_start,
  output logic        clear_errors
);

  // ---------------------------------------------------------------------------
  // Addresses and fields
  // ---------------------------------------------------------------------------

  // Only START_CODES and CONTROL take writes. Unused bits read as 0.
  localparam logic [3:0] START_CODES = 4'h0;   // gain 4:0, post 8:5 (signed)
  localparam logic [3:0] CODES       = 4'h1;   // gain 4:0, post 8:5 (signed)
  localparam logic [3:0] TRIMS       = 4'h2;   // trim_even 4:0, trim_odd 9:5
  localparam logic [3:0] STATUS      = 4'h3;   // state 3:0, role 4, locked 5, lag 11:6
  localparam logic [3:0] FAULTS      = 4'h4;   // fault bits 10:0 of the sequencer
  localparam logic [3:0] ERRORS_EVEN = 4'h5;   // error count 15:0
  localparam logic [3:0] ERRORS_ODD  = 4'h6;   // error count 15:0
  localparam logic [3:0] MARGIN_EVEN = 4'h7;   // low 5:0, high 11:6, found 12
  localparam logic [3:0] MARGIN_ODD  = 4'h8;   // low 5:0, high 11:6, found 12
  localparam logic [3:0] UPDATES     = 4'h9;   // echo updates 15:0, saturating
  localparam logic [3:0] CONTROL     = 4'ha;   // bit 0 clears the error counts

  logic [15:0] updates;

  // ---------------------------------------------------------------------------
  // Writes
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_start   <= 5'd16;
      post_start   <= 4'd0;
      clear_errors <= 1'b0;
      updates      <= '0;
    end else begin
      clear_errors <= write && address == CONTROL && write_data[0];
      if (write && address == START_CODES) begin
        gain_start <= write_data[4:0];
        post_start <= write_data[8:5];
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
        START_CODES: read_data <= {7'd0, post_start, gain_start};
        CODES:       read_data <= {7'd0, post, gain};
        TRIMS:       read_data <= {6'd0, trim_odd, trim_even};
        STATUS:      read_data <= {4'd0, lag, locked, role, state};
        FAULTS:      read_data <= {5'd0, faults};
        ERRORS_EVEN: read_data <= errors_even;
        ERRORS_ODD:  read_data <= errors_odd;
        MARGIN_EVEN: read_data <= {3'd0, found_even, high_even, low_even};
        MARGIN_ODD:  read_data <= {3'd0, found_odd, high_odd, low_odd};
        UPDATES:     read_data <= updates;
        default:     read_data <= '0;
      endcase
    end
  end

endmodule
