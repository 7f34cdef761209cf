// ----------------------------------------------------------------------------
// rx_registers.sv  Control and status registers of the receive die
// ----------------------------------------------------------------------------

module rx_registers
  import cerd2d_pkg::*;
(
  input  logic                  clk,
  input  logic                  reset,

  input  logic [3:0]            address,
  input  logic                  write,
  // Upper bits of every writable register are reserved.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0]           write_data,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0]           read_data,

  output logic                  train,
  output logic                  restart,
  output logic [6:0]            ui_codes,
  output logic [5:0]            min_width,
  output logic [15:0]           step_timeout,
  output logic [4:0]            error_lane,

  input  logic [3:0]            state,
  input  logic [3:0]            cause,
  input  logic [1:0]            remote_state,
  input  logic [11:0]           map,
  input  logic [LANES-1:0]      lane_failed,
  input  logic [LANES-1:0][5:0] codes,
  input  logic [8:0]            clock_changes,
  input  logic                  clock_ok,
  input  logic [4:0]            count_lane,
  input  logic [ERROR_BITS-1:0] error_count
);

  // ---- reset values
  // The UI in codes is one value for every corner. A cut-off eye is placed
  // from the gap toward an end of the range, where the steps are not the
  // table's mean. Of the values 40 to 52, only 44 leaves the model's margin
  // above 0.2 UI at all five corners on the limiting deskew chain, because
  // the slow corners want fewer codes and the fast corners more.
  // The minimum width must stay below the narrowest whole eye in codes. At
  // ss_hot with the aggressors on the crossings a whole eye passed only 7
  // codes of up to 1.37 ps, so 4 is used, which still drops a blip of three
  // codes (about 2 ps at the fast corner).
  localparam logic [6:0]  UI_CODES_RESET  = 7'd44;
  localparam logic [5:0]  MIN_WIDTH_RESET = 6'd4;
  localparam logic [15:0] TIMEOUT_RESET   = 16'd2048;

  localparam logic [3:0] CONTROL   = 4'd0;
  localparam logic [3:0] STATUS    = 4'd1;
  localparam logic [3:0] REPAIR    = 4'd2;
  localparam logic [3:0] LANE_FAIL = 4'd3;
  localparam logic [3:0] UI        = 4'd4;
  localparam logic [3:0] WIDTH     = 4'd5;
  localparam logic [3:0] TIMEOUT   = 4'd6;
  localparam logic [3:0] CLOCK     = 4'd7;
  localparam logic [3:0] CODES0    = 4'd8;
  localparam logic [3:0] LANE      = 4'd13;
  localparam logic [3:0] ERRORS    = 4'd14;

  logic [4:0] failed_count;

  always_comb begin
    failed_count = '0;
    for (int lane = 0; lane < LANES; lane++)
      failed_count = failed_count + 5'(lane_failed[lane]);
  end

  // ---- writes
  always_ff @(posedge clk or posedge reset)
    if (reset) begin
      train        <= 1'b1;
      restart      <= 1'b0;
      ui_codes     <= UI_CODES_RESET;
      min_width    <= MIN_WIDTH_RESET;
      step_timeout <= TIMEOUT_RESET;
      error_lane   <= '0;
    end else begin
      restart <= 1'b0;
      if (write)
        case (address)
          CONTROL: begin
            train   <= write_data[0];
            restart <= write_data[1];
          end
          UI:      ui_codes     <= write_data[6:0];
          WIDTH:   min_width    <= write_data[5:0];
          TIMEOUT: step_timeout <= write_data[15:0];
          LANE:    error_lane   <= write_data[4:0];
          default: ;
        endcase
    end

  // ---- reads
  always_ff @(posedge clk or posedge reset)
    if (reset)
      read_data <= '0;
    else begin
      read_data <= '0;
      case (address)
        CONTROL:   read_data[0]     <= train;
        STATUS:    read_data[17:0]  <= {remote_state, 1'b0, failed_count, state == RX_FAILED,
                                         state == RX_LINK_UP, cause, state};
        REPAIR:    read_data[13:0]  <= {map[11:6], 2'b00, map[5:0]};
        LANE_FAIL: read_data[17:0]  <= lane_failed;
        UI:        read_data[6:0]   <= ui_codes;
        WIDTH:     read_data[5:0]   <= min_width;
        TIMEOUT:   read_data[15:0]  <= step_timeout;
        CLOCK:     read_data[16:0]  <= {clock_ok, 7'd0, clock_changes};
        LANE:      read_data[4:0]   <= error_lane;
        ERRORS:    read_data[20:0]  <= {count_lane, error_count};
        default:
          if (address >= CODES0 && address <= CODES0 + 4'd4)
            for (int slot = 0; slot < 4; slot++)
              if (4 * (int'(address) - int'(CODES0)) + slot < LANES)
                read_data[8 * slot +: 6] <= codes[4 * (int'(address) - int'(CODES0)) + slot];
      endcase
    end

endmodule
