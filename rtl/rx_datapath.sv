// ----------------------------------------------------------------------------
// rx_datapath.sv  Receive lanes in the forwarded clock domain
// ----------------------------------------------------------------------------

module rx_datapath
  import cerd2d_pkg::*;
(
  input  logic                        clk16,
  input  logic                        reset16,
  input  logic                        clk32,
  input  logic                        reset32,
  input  logic [LANES-1:0][15:0]      lane_word,

  // from the local domain: request toggle, and levels held while it is pending
  input  logic                        op_request,
  input  logic [1:0]                  op_code,
  input  logic [11:0]                 map,
  input  logic                        link_up,

  output logic                        op_done,
  output logic [LANES-1:0]            op_fail,
  output logic                        clock_toggle,
  output logic [DATA_LANES-1:0][31:0] rx_data,
  output logic                        rx_valid
);

  localparam logic [2:0] IDLE   = 3'd0;
  localparam logic [2:0] SETTLE = 3'd1;
  localparam logic [2:0] COUNT  = 3'd2;
  localparam logic [2:0] SLIP   = 3'd3;
  localparam logic [2:0] REPORT = 3'd4;

  logic [LANES-1:0][31:0] word;
  logic [LANES-1:0][31:0] slipped;
  logic [LANES-1:0][31:0] aligned;
  logic [LANES-1:0][7:0]  error_words;
  logic [LANES-1:0]       zero_run;
  logic [LANES-1:0]       locked;
  logic [LANES-1:0]       mismatch;
  logic [LANES-1:0]       in_use;
  logic [LANES-1:0]       delay_value;
  logic [LANES-1:0]       align_fail;
  logic [LANES-1:0]       count_fail;
  logic [LANES-1:0][1:0]  word_count;
  logic [LANES-1:0]       marker_seen;

  logic       request_sync;
  logic       request_seen;
  logic       start;
  logic [2:0] state;
  logic [1:0] operation;
  logic [5:0] counter;
  logic       clear;
  logic       search;
  logic       delay_load;
  logic       link_sync;
  logic [2:0] clock_count;
  logic [4:0] reference;

  // ---- forwarded clock activity, counted in the local domain
  always_ff @(posedge clk32 or posedge reset32)
    if (reset32)
      clock_count <= '0;
    else
      clock_count <= clock_count + 3'd1;

  assign clock_toggle = clock_count[2];

  // ---- handshake from the local domain
  sync_bit request_synchroniser (.clk(clk32), .reset(reset32), .level_in(op_request), .level_out(request_sync));
  sync_bit link_synchroniser    (.clk(clk32), .reset(reset32), .level_in(link_up),    .level_out(link_sync));

  always_ff @(posedge clk32 or posedge reset32)
    if (reset32)
      request_seen <= 1'b0;
    else
      request_seen <= request_sync;

  assign start      = request_sync != request_seen;
  assign clear      = state == SETTLE && counter == 0;
  assign delay_load = state == SLIP && counter == 0;

  // ---- lanes
  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    gearbox_rx gearbox (
      .clk16     (clk16),
      .reset16   (reset16),
      .clk32     (clk32),
      .reset32   (reset32),
      .lane_word (lane_word[lane]),
      .word      (word[lane])
    );

    lane_align align (
      .clk         (clk32),
      .reset       (reset32),
      .word_in     (word[lane]),
      .search      (search),
      .delay_load  (delay_load),
      .delay_value (delay_value[lane]),
      .slipped     (slipped[lane]),
      .locked      (locked[lane]),
      .word_out    (aligned[lane])
    );

    prbs7_check check (
      .clk         (clk32),
      .reset       (reset32),
      .word        (aligned[lane]),
      .clear       (clear),
      .enable      (state == COUNT),
      .error_words (error_words[lane]),
      .zero_run    (zero_run[lane])
    );

    assign in_use[lane]      = logical_lane(5'(lane), map) != 6'h3F;
    assign word_count[lane]  = slipped[lane][31:30];
    assign marker_seen[lane] = slipped[lane][29:0] == MARKER;
    assign count_fail[lane]  = error_words[lane] != 8'd0 || zero_run[lane];
  end

  assign reference = source_lane(5'd0, map);

  // ---- word delays from the alignment word counts
  // Lanes whose count is one ahead of the reference are delayed a word. If
  // any lane is one behind, the lanes level with the reference are delayed
  // instead. A spread over more than one word fails alignment.
  always_comb begin
    logic [1:0] offset;
    logic       ahead;
    logic       behind;
    logic       spread;

    ahead  = 1'b0;
    behind = 1'b0;
    spread = 1'b0;
    for (int lane = 0; lane < LANES; lane++) begin
      offset = word_count[lane] - word_count[reference];
      if (in_use[lane]) begin
        ahead  = ahead  | (offset == 2'd1);
        behind = behind | (offset == 2'd3);
        spread = spread | (offset == 2'd2);
      end
    end

    for (int lane = 0; lane < LANES; lane++) begin
      offset            = word_count[lane] - word_count[reference];
      delay_value[lane] = behind ? offset == 2'd0 : offset == 2'd1;
      align_fail[lane]  = in_use[lane] && (!locked[lane] || !marker_seen[lane] || spread || (ahead && behind));
    end
  end

  // ---- operations
  always_ff @(posedge clk32 or posedge reset32)
    if (reset32) begin
      state      <= IDLE;
      operation  <= OP_MEASURE;
      counter    <= '0;
      search     <= 1'b0;
      mismatch   <= '0;
      op_fail    <= '0;
      op_done    <= 1'b0;
    end else begin
      search <= 1'b0;

      case (state)
        IDLE:
          if (start) begin
            operation <= op_code;
            if (op_code == OP_ALIGN) begin
              search  <= 1'b1;
              counter <= 6'(SLIP_WORDS);
              state   <= SLIP;
            end else begin
              counter <= 6'(SETTLE_WORDS);
              state   <= SETTLE;
            end
          end

        SETTLE:
          if (counter == 0) begin
            mismatch <= '0;
            counter  <= 6'(operation == OP_VERIFY ? VERIFY_WORDS : WINDOW_WORDS);
            state    <= COUNT;
          end else
            counter <= counter - 6'd1;

        COUNT: begin
          for (int lane = 0; lane < LANES; lane++)
            if (in_use[lane] && aligned[lane] != aligned[reference])
              mismatch[lane] <= 1'b1;
          if (counter == 1) begin
            state <= REPORT;
          end
          counter <= counter - 6'd1;
        end

        SLIP:
          if (counter == 0) begin
            op_fail    <= align_fail;
            op_done    <= ~op_done;
            state      <= IDLE;
          end else
            counter <= counter - 6'd1;

        REPORT: begin
          for (int lane = 0; lane < LANES; lane++)
            if (operation == OP_VERIFY)
              op_fail[lane] <= in_use[lane] && (count_fail[lane] || mismatch[lane]);
            else
              op_fail[lane] <= count_fail[lane];
          op_done <= ~op_done;
          state   <= IDLE;
        end

        default:
          state <= IDLE;
      endcase
    end

  // ---- receive word interface
  always_ff @(posedge clk32 or posedge reset32)
    if (reset32) begin
      rx_data  <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_valid <= link_sync;
      for (int logical = 0; logical < DATA_LANES; logical++)
        case (source_lane(5'(logical), map) - 5'(logical))
          5'd0:    rx_data[logical] <= aligned[logical];
          5'd1:    rx_data[logical] <= aligned[logical + 1];
          default: rx_data[logical] <= aligned[logical + 2];
        endcase
    end

endmodule
